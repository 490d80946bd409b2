# Fanout after antenna repair
# The global router's antenna repair puts diodes on long nets after the last repair of the design,
# and each diode counts against the Liberty fanout limit of 8, so the design is repaired once more.
global_route -start_incremental
repair_design
detailed_placement
global_route -end_incremental
