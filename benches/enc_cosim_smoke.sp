URBIS encoder co-simulation smoke test

.option num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* encoder library from make cosim, run from the project root
.model encoder d_cosim simulation="./build/cosim/urbis_enc_cosim.so"
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* comparator outputs and clock into the digital domain
abridge [rst_n clk
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0]
+ [d_rst_n d_clk
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0] to_logic

* din is listed from its MSB down, rst_n first
aencoder [d_rst_n d_clk
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] encoder

abits [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [code5 code4 code3 code2 code1 code0] to_volts

* clock and reset
Vclk clk 0 PULSE(0 {vdd} 50n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 20n 0 20.1n {vdd})

* thermometer patterns of an ideal converter at 0.5, 7.5, 9.5, 23.5, 39.5, 47.25, 56.5 and 63.5 LSB
* Coarse codes 0 at 9.5 LSB and 5 at 39.5 LSB are wrong decisions inside the correction range.
* Coarse bits change at 30 ns and fine bits at 55 ns into each 50 ns conversion.
Vcoarse0 coarse0 0 PWL(0n 0 180n 0 180.1n {vdd})
Vcoarse1 coarse1 0 PWL(0n 0 180n 0 180.1n {vdd})
Vcoarse2 coarse2 0 PWL(0n 0 230n 0 230.1n {vdd})
Vcoarse3 coarse3 0 PWL(0n 0 230n 0 230.1n {vdd})
Vcoarse4 coarse4 0 PWL(0n 0 230n 0 230.1n {vdd})
Vcoarse5 coarse5 0 PWL(0n 0 330n 0 330.1n {vdd})
Vcoarse6 coarse6 0 PWL(0n 0 330n 0 330.1n {vdd})
Vfine0 fine0 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0)
Vfine1 fine1 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine2 fine2 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine3 fine3 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine4 fine4 0 PWL(0n 0 105n 0 105.1n {vdd})
Vfine5 fine5 0 PWL(0n 0 105n 0 105.1n {vdd})
Vfine6 fine6 0 PWL(0n 0 155n 0 155.1n {vdd} 205n {vdd} 205.1n 0 305n 0 305.1n {vdd})
Vfine7 fine7 0 PWL(0n 0 155n 0 155.1n {vdd} 205n {vdd} 205.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine8 fine8 0 PWL(0n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine9 fine9 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine10 fine10 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine11 fine11 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine12 fine12 0 PWL(0n 0 55n 0 55.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine13 fine13 0 PWL(0n 0 55n 0 55.1n {vdd} 255n {vdd} 255.1n 0 305n 0 305.1n {vdd} 355n {vdd} 355.1n 0 405n 0 405.1n {vdd})
Vfine14 fine14 0 PWL(0n 0 55n 0 55.1n {vdd} 255n {vdd} 255.1n 0)
Vfine15 fine15 0 PWL(0n 0 105n 0 105.1n {vdd} 255n {vdd} 255.1n 0)

.control
set num_threads=1
save code0 code1 code2 code3 code4 code5
tran 0.1n 480n

* sample the code bits on a 0.1 ns grid
linearize code0 code1 code2 code3 code4 code5
let half = vdd / 2
compose sample_ns values 15 120 170 220 270 320 370 420 470

* print reset code, then one code per conversion
let k = 0
while k < length(sample_ns)
  let index = sample_ns[k] * 10
  let code = (code0[index] gt half) + 2 * (code1[index] gt half) + 4 * (code2[index] gt half)
  let code = code + 8 * (code3[index] gt half) + 16 * (code4[index] gt half) + 32 * (code5[index] gt half)
  if k = 0
    echo "code_reset = $&code"
  else
    let conversion = k - 1
    echo "code_$&conversion = $&code"
  end
  let k = k + 1
end
.endc

.end
