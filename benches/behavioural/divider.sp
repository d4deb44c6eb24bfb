.subckt divider VDD VCLK VSS CKP CKN RST IB0 IB1 IB2 DIV
.param stage_delay=15p

* INPUTS
ainput [%vd(CKP CKN)] [clock] sense_zero
.model sense_zero adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
areset [RST] [reset] sense_logic
.model sense_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
ahigh [VDD] [toggle] sense_logic

* RIPPLE CHAIN OF FIVE
a1 toggle clock low reset q1 nq1 flip
a2 toggle nq1 low reset q2 nq2 flip
a3 toggle nq2 low reset q3 nq3 flip
a4 toggle nq3 low reset q4 nq4 flip
a5 toggle nq4 low reset q5 nq5 flip
alow [VSS] [low] sense_logic
.model flip d_tff(clk_delay={stage_delay} reset_delay={stage_delay} rise_delay=1e-12 fall_delay=1e-12)

* OUTPUT
aout [q5] [divs] drive_rail
.model drive_rail dac_bridge(out_low=0 out_high=0.9 t_rise=30e-12 t_fall=30e-12)
Rdiv divs DIV 100
Rib0 IB0 VSS 10k
Rib1 IB1 VSS 10k
Rib2 IB2 VSS 10k
.ends divider
