* slice wavefront bench: DATA, NULL, DATA, NULL through the 1-bit slice, its handshake closed by XSPICE logic
xdut a_t a_f b_t b_f cin_t cin_f ki rst s_t s_f cout_t cout_f ko vgnd vpwr slice
vvgnd vgnd 0 0
vvpwr vpwr 0 {vdd}
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.633n 0)

* loads: a TH22N data pin and wire on each output, four TH22N request pins and wire on ko
cs_t s_t 0 5f
cs_f s_f 0 5f
ccout_t cout_t 0 5f
ccout_f cout_f 0 5f
cko ko 0 15f

asense [ko rst s_t s_f cout_t cout_f] [ko_d rst_d s_t_d s_f_d cout_t_d cout_f_d] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
aone one high
.model high d_pullup(load=0)

* source: cin, a and b follow ko 1, 6 and 11 ns later
arunning rst_d running not
arequest [ko_d running] request and
acin request cin_request first_input
aa request a_request second_input
ab request b_request third_input
.model first_input d_buffer(rise_delay=1n fall_delay=1n)
.model second_input d_buffer(rise_delay=6n fall_delay=6n)
.model third_input d_buffer(rise_delay=11n fall_delay=11n)

* operands: a = 1, b = 0, cin = 0 until the first NULL is sent, then a = 0, b = 1, cin = 1, then none
anull b_request null_sent not
afirstnull one null_sent NULL NULL second_set NULL flop
asecondnull second_set null_sent NULL NULL finished NULL flop
afirstset second_set first_set not
aunfinished finished unfinished not
asecondset [second_set unfinished] second_active and
acin_f [cin_request first_set] cin_f_d and
aa_t [a_request first_set] a_t_d and
ab_f [b_request first_set] b_f_d and
acin_t [cin_request second_active] cin_t_d and
aa_f [a_request second_active] a_f_d and
ab_t [b_request second_active] b_t_d and

* sink: full from DATA at the outputs until every output rail is NULL, ki its inverse 1 ns later
as [s_t_d s_f_d] s_any or
acout [cout_t_d cout_f_d] cout_any or
aany [s_any cout_any] any or
adata [s_any cout_any] data and
afull [data kept] full or
akept [full any] kept and
akirequest full ki_request answer
.model answer d_inverter(rise_delay=1n fall_delay=1n)

* After the second DATA wavefront ki keeps asking for DATA until 20.5 us after ko asks for the next one. The input
* register has taken NULL by then, so the output register holds DATA with its data inputs NULL.
afirstdata one full NULL NULL first_done NULL flop
aseconddata first_done full NULL NULL second_done NULL flop
arelease [finished request] release hold
.model hold d_and(rise_delay=20.5u fall_delay=1p)
aholding release holding not
astall [second_done holding] stall and
aki [ki_request stall] ki_d or

.model not d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* Every input edge is a 0 to 100% ramp of 0.633 ns, the 20 to 80% time of 0.380 ns of ncl_th22n_1 Q rising, the
* slowest output transition of lib/ncl_ss_100C_1v60.lib at its load point of 6.979 fF. Both corners use it.
adrive [a_t_d a_f_d b_t_d b_f_d cin_t_d cin_f_d ki_d] [a_t a_f b_t b_f cin_t cin_f ki] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.633n t_fall=0.633n)

* A reltol of 1e-4 holds each delay within 3 ps of a run with a 2 ps step, so the step may grow to 5 ns in the hold.
.option reltol=1e-4
.control
set num_threads=1
save a_t a_f b_t b_f cin_t cin_f ki rst s_t s_f cout_t cout_f ko
+ xdut.a_t_held xdut.a_f_held xdut.b_t_held xdut.b_f_held xdut.cin_t_held xdut.cin_f_held
+ xdut.s0_t xdut.s0_f xdut.c1_t xdut.c1_f
+ xdut.xoutput_register_0.qb xdut.xoutput_register_1.qb xdut.xoutput_register_2.qb xdut.xoutput_register_3.qb
tran 10p 21u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata slice.waves a_t a_f b_t b_f cin_t cin_f ki rst s_t s_f cout_t cout_f ko
+ xdut.a_t_held xdut.a_f_held xdut.b_t_held xdut.b_f_held xdut.cin_t_held xdut.cin_f_held
+ xdut.s0_t xdut.s0_f xdut.c1_t xdut.c1_f
+ xdut.xoutput_register_0.qb xdut.xoutput_register_1.qb xdut.xoutput_register_2.qb xdut.xoutput_register_3.qb
.endc
.end
