# Margin scan: votes at the trimmed code

The first margin scan kept the CDR votes on at the points on the trimmed offset code, because the
phase offset moves only the data clock, and switched them off only while the offset code was moved.
Its map on the tt model (CTLE code 5, feedback code 2) passed at -8 codes on most moved rows, where
the data clock sits on a crossing, and was wider on the moved rows than on the trimmed one.

A trace of the CDR showed why. At -8 and +7 codes on the trimmed row the phase ran over every code
during the burst. Each Alexander vote compares the edge sample with the data bits on either side of
it, so with the data clock on a crossing half of every vote is noise and the loop slips. The moved
rows that followed then froze the clock wherever the slip had left it, and they measured the eye at
a phase of their own.

Every point now holds the votes off, the trimmed row too, from the moment it is applied until its
data have passed, and the loop relocks at the trimmed code and offset 0 for 16 updates between
points. Across the following map the phase stayed within one code of the lock point, every row
failed at -8 codes, and the map became a single open region (logic bench case scan_nominal_tt and
the scan bench at tt).
