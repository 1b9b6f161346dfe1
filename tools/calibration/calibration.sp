URBIS calibration deck at tt
.include header.spice
.include cells.spice
.include urbis_core.spice
.option num_threads=1 klu reltol=0.003

* supply, references through 10 Ohm, bias current with 1 MOhm
vdd vdd 0 {vdd}
vreft reft_s 0 0.68
rreft reft_s reft 10
vrefb refb_s 0 0.12
rrefb refb_s refb 10
vbsup bsup 0 {vdd}
ibias bsup ibias 20u
rbias bsup ibias 1meg

* clocks through 50 Ohm, starting in the amplify phase
vck1 ck1_s 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rck1 ck1_s ck1 50
vck2 ck2_s 0 pulse({vdd} 0 0 100p 100p 24.9n 50n)
rck2 ck2_s ck2 50

* input through 50 Ohm
vinp inp_s 0 pwl(0.0000e+00 0.396111 5.2000e-08 0.396111 5.3000e-08 0.396111 1.0200e-07 0.396111 1.0300e-07 0.248333 1.5200e-07 0.248333 1.5300e-07 0.621667 2.0200e-07 0.621667 2.0300e-07 0.310556 2.5200e-07 0.310556 2.5300e-07 0.497222 3.0200e-07 0.497222 3.0300e-07 0.209444 3.5200e-07 0.209444 3.5300e-07 0.590556)
rinp inp_s inp 50
vinn inn_s 0 pwl(0.0000e+00 0.403889 5.2000e-08 0.403889 5.3000e-08 0.403889 1.0200e-07 0.403889 1.0300e-07 0.551667 1.5200e-07 0.551667 1.5300e-07 0.178333 2.0200e-07 0.178333 2.0300e-07 0.489444 2.5200e-07 0.489444 2.5300e-07 0.302778 3.0200e-07 0.302778 3.0300e-07 0.590556 3.5200e-07 0.590556 3.5300e-07 0.209444)
rinn inn_s inn 50

* converter
xcore inp inn reft refb ibias ck1 ck2
+ t1 t2 t3 t4 t5 t6 t7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ encclk vdd 0 urbis_core

* encoder
vrst rst_s 0 pwl(0 0 1.1e-07 0 1.101e-07 {vdd})
rrst rst_s rst_n 50
aadc [rst_n encclk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 t7 t6 t5 t4 t3 t2 t1] [d_rst_n d_encclk d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] enc_in
.model enc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aenc [d_rst_n d_encclk d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] enc
.model enc d_cosim simulation="./urbis_enc_cosim.so"
adac [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5] [code0 code1 code2 code3 code4 code5] enc_out
.model enc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=5f)

* amplifiers start from the settled start-up run
.ic v(xcore.xamp0.ctrl)=0.5152670611125
.ic v(xcore.r0p)=1.228642589408
.ic v(xcore.xamp0.xp)=1.229601096328999
.ic v(xcore.r0n)=1.228642589408
.ic v(xcore.xamp0.xn)=1.229601096328999
.ic v(xcore.xamp1.ctrl)=0.5152670611125
.ic v(xcore.r1p)=1.228642589408
.ic v(xcore.xamp1.xp)=1.229601096328999
.ic v(xcore.r1n)=1.228642589408
.ic v(xcore.xamp1.xn)=1.229601096328999
.ic v(xcore.xamp2.ctrl)=0.5152670611125
.ic v(xcore.r2p)=1.228642589408
.ic v(xcore.xamp2.xp)=1.229601096328999
.ic v(xcore.r2n)=1.228642589408
.ic v(xcore.xamp2.xn)=1.229601096328999
.ic v(xcore.xamp3.ctrl)=0.5152670611125
.ic v(xcore.r3p)=1.228642589408
.ic v(xcore.xamp3.xp)=1.229601096328999
.ic v(xcore.r3n)=1.228642589408
.ic v(xcore.xamp3.xn)=1.229601096328999

.tran 1n 5.0000e-07 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(encclk) v(xcore.vcmh) v(ibias) v(xcore.r0p) v(xcore.r0n) v(xcore.r1p) v(xcore.r1n) v(xcore.r2p) v(xcore.r2n) v(xcore.r3p) v(xcore.r3n) i(vdd) i(vreft) i(vrefb)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wave.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(encclk) v(xcore.vcmh) v(ibias) v(xcore.r0p) v(xcore.r0n) v(xcore.r1p) v(xcore.r1n) v(xcore.r2p) v(xcore.r2n) v(xcore.r3p) v(xcore.r3n) i(vdd) i(vreft) i(vrefb)
.endc
.end
