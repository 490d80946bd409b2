* bridges and flop models shared by the digital stand-ins
.model wolim_adc adc_bridge(in_low=0.6 in_high=0.6)
.model wolim_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model wolim_dff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p)
.model wolim_inv d_inverter(rise_delay=10p fall_delay=10p)
.model wolim_nor d_nor(rise_delay=10p fall_delay=10p)
.model wolim_and d_and(rise_delay=10p fall_delay=10p)
.model wolim_xor d_xor(rise_delay=10p fall_delay=10p)
.model wolim_or d_or(rise_delay=10p fall_delay=10p)
