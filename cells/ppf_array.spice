.subckt ppf_arm1 own lag out trim2 trim1 trim0 band vdd vss

* RESISTOR
xra own middle vss rppd w=3.46u l=39.76u b=0  ; two 3 kohm halves, three times the area of the later stages for matching
xrb middle out vss rppd w=3.46u l=39.76u b=0

* HALF A, ALWAYS ON
xcfa1 out lag cap_cmim w=9.45u l=9.5u  ; 136 fF, two units a half, the fixed part about 0.73 C (0.78 pF at mid-code)
xcfa2 out lag cap_cmim w=9.45u l=9.5u
xc0a1 out bit0a cap_cmim w=4.45u l=4.45u  ; 30.4 fF, a half LSB, so one LSB is 7.8 % of C
xs0a1 bit0a trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one switch a unit, half the first cut's, so Ron C stays near 1 % of a radian
xc1a1 out bit1a cap_cmim w=4.45u l=4.45u
xc1a2 out bit1a cap_cmim w=4.45u l=4.45u
xs1a1 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1a2 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2a1 out bit2a cap_cmim w=4.45u l=4.45u
xc2a2 out bit2a cap_cmim w=4.45u l=4.45u
xc2a3 out bit2a cap_cmim w=4.45u l=4.45u
xc2a4 out bit2a cap_cmim w=4.45u l=4.45u
xs2a1 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a2 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a3 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a4 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HALF B, FIRST BAND ONLY
* The band switch sits at the gate end, so in the second band the off half hangs from the
* lag input, which a pair drain or the mixer drives, and the gate net sees one junction.
xband out band half vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 200 ohm at ss, omega Ron C/2 under 2 % of a radian at the notch
xcfb1 half lag cap_cmim w=9.85u l=9.9u  ; 148 fF, larger than half A's by the drawn wiring that stays in the second band, so that band holds half the first's capacitance on the extraction
xcfb2 half lag cap_cmim w=9.85u l=9.9u
xc0b1 half bit0b cap_cmim w=4.45u l=4.45u
xs0b1 bit0b trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1b1 half bit1b cap_cmim w=4.45u l=4.45u
xc1b2 half bit1b cap_cmim w=4.45u l=4.45u
xs1b1 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b2 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2b1 half bit2b cap_cmim w=4.45u l=4.45u
xc2b2 half bit2b cap_cmim w=4.45u l=4.45u
xc2b3 half bit2b cap_cmim w=4.45u l=4.45u
xc2b4 half bit2b cap_cmim w=4.45u l=4.45u
xs2b1 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b2 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b3 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b4 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ppf_arm1

.subckt ppf_arm2 own lag out trim2 trim1 trim0 band vdd vss

* RESISTOR
xra own middle vss rppd w=2u l=22.9u b=0  ; two 3 kohm halves for the common-centroid row
xrb middle out vss rppd w=2u l=22.9u b=0

* HALF A, ALWAYS ON
xcfa1 out lag cap_cmim w=11.85u l=11.9u  ; 213 fF, two units a half, the fixed part about 0.73 C (1.21 pF at mid-code)
xcfa2 out lag cap_cmim w=11.85u l=11.9u
xc0a1 out bit0a cap_cmim w=5.55u l=5.55u  ; 47.1 fF, a half LSB, so one LSB is 7.8 % of C
xs0a1 bit0a trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one switch a unit, half the first cut's, so Ron C stays near 1 % of a radian
xc1a1 out bit1a cap_cmim w=5.55u l=5.55u
xc1a2 out bit1a cap_cmim w=5.55u l=5.55u
xs1a1 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1a2 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2a1 out bit2a cap_cmim w=5.55u l=5.55u
xc2a2 out bit2a cap_cmim w=5.55u l=5.55u
xc2a3 out bit2a cap_cmim w=5.55u l=5.55u
xc2a4 out bit2a cap_cmim w=5.55u l=5.55u
xs2a1 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a2 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a3 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a4 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HALF B, FIRST BAND ONLY
* The band switch sits at the gate end, so in the second band the off half hangs from the
* lag input, which a pair drain or the mixer drives, and the gate net sees one junction.
xband out band half vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 200 ohm at ss, omega Ron C/2 under 2 % of a radian at the notch
xcfb1 half lag cap_cmim w=12.25u l=12.25u  ; 227 fF, larger than half A's by the drawn wiring that stays in the second band, so that band holds half the first's capacitance on the extraction
xcfb2 half lag cap_cmim w=12.25u l=12.25u
xc0b1 half bit0b cap_cmim w=5.55u l=5.55u
xs0b1 bit0b trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1b1 half bit1b cap_cmim w=5.55u l=5.55u
xc1b2 half bit1b cap_cmim w=5.55u l=5.55u
xs1b1 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b2 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2b1 half bit2b cap_cmim w=5.55u l=5.55u
xc2b2 half bit2b cap_cmim w=5.55u l=5.55u
xc2b3 half bit2b cap_cmim w=5.55u l=5.55u
xc2b4 half bit2b cap_cmim w=5.55u l=5.55u
xs2b1 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b2 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b3 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b4 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ppf_arm2

.subckt ppf_arm3 own lag out trim2 trim1 trim0 band vdd vss

* RESISTOR
xra own middle vss rppd w=2u l=22.9u b=0  ; two 3 kohm halves for the common-centroid row
xrb middle out vss rppd w=2u l=22.9u b=0

* HALF A, ALWAYS ON
xcfa1 out lag cap_cmim w=13.9u l=13.95u  ; 293 fF, two units a half, the fixed part about 0.73 C (1.66 pF at mid-code)
xcfa2 out lag cap_cmim w=13.9u l=13.95u
xc0a1 out bit0a cap_cmim w=6.5u l=6.55u  ; 64.9 fF, a half LSB, so one LSB is 7.8 % of C
xs0a1 bit0a trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one switch a unit, half the first cut's, so Ron C stays near 1 % of a radian
xc1a1 out bit1a cap_cmim w=6.5u l=6.55u
xc1a2 out bit1a cap_cmim w=6.5u l=6.55u
xs1a1 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1a2 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2a1 out bit2a cap_cmim w=6.5u l=6.55u
xc2a2 out bit2a cap_cmim w=6.5u l=6.55u
xc2a3 out bit2a cap_cmim w=6.5u l=6.55u
xc2a4 out bit2a cap_cmim w=6.5u l=6.55u
xs2a1 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a2 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a3 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a4 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HALF B, FIRST BAND ONLY
* The band switch sits at the gate end, so in the second band the off half hangs from the
* lag input, which a pair drain or the mixer drives, and the gate net sees one junction.
xband out band half vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 200 ohm at ss, omega Ron C/2 under 2 % of a radian at the notch
xcfb1 half lag cap_cmim w=14.3u l=14.35u  ; 310 fF, larger than half A's by the drawn wiring that stays in the second band, so that band holds half the first's capacitance on the extraction
xcfb2 half lag cap_cmim w=14.3u l=14.35u
xc0b1 half bit0b cap_cmim w=6.5u l=6.55u
xs0b1 bit0b trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1b1 half bit1b cap_cmim w=6.5u l=6.55u
xc1b2 half bit1b cap_cmim w=6.5u l=6.55u
xs1b1 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b2 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2b1 half bit2b cap_cmim w=6.5u l=6.55u
xc2b2 half bit2b cap_cmim w=6.5u l=6.55u
xc2b3 half bit2b cap_cmim w=6.5u l=6.55u
xc2b4 half bit2b cap_cmim w=6.5u l=6.55u
xs2b1 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b2 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b3 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b4 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ppf_arm3

.subckt ppf_arm4 own lag out trim2 trim1 trim0 band vdd vss

* RESISTOR
xra own middle vss rppd w=2u l=22.9u b=0  ; two 3 kohm halves for the common-centroid row
xrb middle out vss rppd w=2u l=22.9u b=0

* HALF A, ALWAYS ON
xcfa1 out lag cap_cmim w=8.15u l=8.25u  ; 102 fF, two units a half, the fixed part about 0.73 C (0.59 pF at mid-code)
xcfa2 out lag cap_cmim w=8.15u l=8.25u
xc0a1 out bit0a cap_cmim w=3.85u l=3.9u  ; 23.1 fF, a half LSB, so one LSB is 7.8 % of C
xs0a1 bit0a trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one switch a unit, half the first cut's, so Ron C stays near 1 % of a radian
xc1a1 out bit1a cap_cmim w=3.85u l=3.9u
xc1a2 out bit1a cap_cmim w=3.85u l=3.9u
xs1a1 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1a2 bit1a trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2a1 out bit2a cap_cmim w=3.85u l=3.9u
xc2a2 out bit2a cap_cmim w=3.85u l=3.9u
xc2a3 out bit2a cap_cmim w=3.85u l=3.9u
xc2a4 out bit2a cap_cmim w=3.85u l=3.9u
xs2a1 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a2 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a3 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a4 bit2a trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HALF B, FIRST BAND ONLY
* The band switch sits at the gate end, so in the second band the off half hangs from the
* lag input, which a pair drain or the mixer drives, and the gate net sees one junction.
xband out band half vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 200 ohm at ss, omega Ron C/2 under 2 % of a radian at the notch
xcfb1 half lag cap_cmim w=8.6u l=8.65u  ; 113 fF, larger than half A's by the drawn wiring that stays in the second band, so that band holds half the first's capacitance on the extraction
xcfb2 half lag cap_cmim w=8.6u l=8.65u
xc0b1 half bit0b cap_cmim w=3.85u l=3.9u
xs0b1 bit0b trim0 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1b1 half bit1b cap_cmim w=3.85u l=3.9u
xc1b2 half bit1b cap_cmim w=3.85u l=3.9u
xs1b1 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b2 bit1b trim1 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2b1 half bit2b cap_cmim w=3.85u l=3.9u
xc2b2 half bit2b cap_cmim w=3.85u l=3.9u
xc2b3 half bit2b cap_cmim w=3.85u l=3.9u
xc2b4 half bit2b cap_cmim w=3.85u l=3.9u
xs2b1 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b2 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b3 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b4 bit2b trim2 lag vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ppf_arm4


.subckt ppf_array vdd vss trim2 trim1 trim0 band bandn
+ in1ip in1qp in1in in1qn out1ip out1qp out1in out1qn
+ in2ip in2qp in2in in2qn out2ip out2qp out2in out2qn
+ in3ip in3qp in3in in3qn out3ip out3qp out3in out3qn
+ in4ip in4qp in4in in4qn out4ip out4qp out4in out4qn

* STAGE 1
xarm1ip in1ip in1qp out1ip trim2 trim1 trim0 band vdd vss ppf_arm1
xarm1qp in1qp in1in out1qp trim2 trim1 trim0 band vdd vss ppf_arm1
xarm1in in1in in1qn out1in trim2 trim1 trim0 band vdd vss ppf_arm1
xarm1qn in1qn in1ip out1qn trim2 trim1 trim0 band vdd vss ppf_arm1

* STAGE 2
xarm2ip in2ip in2qp out2ip trim2 trim1 trim0 band vdd vss ppf_arm2
xarm2qp in2qp in2in out2qp trim2 trim1 trim0 band vdd vss ppf_arm2
xarm2in in2in in2qn out2in trim2 trim1 trim0 band vdd vss ppf_arm2
xarm2qn in2qn in2ip out2qn trim2 trim1 trim0 band vdd vss ppf_arm2

* STAGE 3
xarm3ip in3ip in3qp out3ip trim2 trim1 trim0 band vdd vss ppf_arm3
xarm3qp in3qp in3in out3qp trim2 trim1 trim0 band vdd vss ppf_arm3
xarm3in in3in in3qn out3in trim2 trim1 trim0 band vdd vss ppf_arm3
xarm3qn in3qn in3ip out3qn trim2 trim1 trim0 band vdd vss ppf_arm3

* STAGE 4
xarm4ip in4ip in4qp out4ip trim2 trim1 trim0 band vdd vss ppf_arm4
xarm4qp in4qp in4in out4qp trim2 trim1 trim0 band vdd vss ppf_arm4
xarm4in in4in in4qn out4in trim2 trim1 trim0 band vdd vss ppf_arm4
xarm4qn in4qn in4ip out4qn trim2 trim1 trim0 band vdd vss ppf_arm4

* PIN PULLS
* An open pin rests at its level for code 4. Long devices conduct most at ff, 1.32 V and -40 C
* (about 1.5 times fast_hot), so the pulls are sized there to stay within the 1 uA that a driver
* must sink or source. At fast_hot gate tunnelling, the pull's own and that of the switches on the
* pin, lifts an open low pin off vss (README, Open control pins).
xpull2 trim2 vss vdd vdd sg13_lv_pmos w=0.15u l=16u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u  ; up, trim2 is high at code 4
xpull1 trim1 vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u  ; down, trim1 and trim0 are low at code 4
xpull0 trim0 vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
xpullb band vdd vss vss sg13_lv_nmos w=0.15u l=44u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u  ; shorter, since the band switches' gates leak more
xpullbn bandn vss vdd vdd sg13_lv_pmos w=0.15u l=16u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u  ; its complement for the gm stages

.ends ppf_array
