.subckt ppf_arm1 own lag out trim2 trim1 trim0 vdd vss

* RESISTOR
xra own middle vss rppd w=3.46u l=39.76u b=0  ; two 3 kohm halves, three times the area of the later stages for matching
xrb middle out vss rppd w=3.46u l=39.76u b=0

* FIXED CAPACITOR
xcf1 out lag cap_cmim w=9.7u l=9.8u  ; four units give about 0.74 C (0.78 pF at mid-code)
xcf2 out lag cap_cmim w=9.7u l=9.8u
xcf3 out lag cap_cmim w=9.7u l=9.8u
xcf4 out lag cap_cmim w=9.7u l=9.8u

* BIT 0
xc0u1 out bit0 cap_cmim w=6.15u l=6.25u  ; unit of 58.5 fF, one LSB is 7.5 % of C
xs0u1 bit0 trim0 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; one switch a unit cap, Ron C about 1 % of a radian at ss and 1.08 V

* BIT 1
xc1u1 out bit1 cap_cmim w=6.15u l=6.25u
xc1u2 out bit1 cap_cmim w=6.15u l=6.25u
xs1u1 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs1u2 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* BIT 2
xc2u1 out bit2 cap_cmim w=6.15u l=6.25u
xc2u2 out bit2 cap_cmim w=6.15u l=6.25u
xc2u3 out bit2 cap_cmim w=6.15u l=6.25u
xc2u4 out bit2 cap_cmim w=6.15u l=6.25u
xs2u1 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u2 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u3 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u4 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends ppf_arm1


.subckt ppf_arm2 own lag out trim2 trim1 trim0 vdd vss

* RESISTOR
xra own middle vss rppd w=2u l=22.9u b=0  ; two 3 kohm halves for the common-centroid row
xrb middle out vss rppd w=2u l=22.9u b=0

* FIXED CAPACITOR
xcf1 out lag cap_cmim w=12.1u l=12.2u  ; four units give about 0.74 C (1.21 pF at mid-code)
xcf2 out lag cap_cmim w=12.1u l=12.2u
xcf3 out lag cap_cmim w=12.1u l=12.2u
xcf4 out lag cap_cmim w=12.1u l=12.2u

* BIT 0
xc0u1 out bit0 cap_cmim w=7.7u l=7.75u  ; unit of 90.8 fF, one LSB is 7.5 % of C
xs0u1 bit0 trim0 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; one switch a unit cap, Ron C about 1 % of a radian at ss and 1.08 V

* BIT 1
xc1u1 out bit1 cap_cmim w=7.7u l=7.75u
xc1u2 out bit1 cap_cmim w=7.7u l=7.75u
xs1u1 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs1u2 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* BIT 2
xc2u1 out bit2 cap_cmim w=7.7u l=7.75u
xc2u2 out bit2 cap_cmim w=7.7u l=7.75u
xc2u3 out bit2 cap_cmim w=7.7u l=7.75u
xc2u4 out bit2 cap_cmim w=7.7u l=7.75u
xs2u1 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u2 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u3 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u4 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends ppf_arm2


.subckt ppf_arm3 own lag out trim2 trim1 trim0 vdd vss

* RESISTOR
xra own middle vss rppd w=2u l=22.9u b=0  ; two 3 kohm halves for the common-centroid row
xrb middle out vss rppd w=2u l=22.9u b=0

* FIXED CAPACITOR
xcf1 out lag cap_cmim w=14.2u l=14.25u  ; four units give about 0.74 C (1.66 pF at mid-code)
xcf2 out lag cap_cmim w=14.2u l=14.25u
xcf3 out lag cap_cmim w=14.2u l=14.25u
xcf4 out lag cap_cmim w=14.2u l=14.25u

* BIT 0
xc0u1 out bit0 cap_cmim w=9.05u l=9.05u  ; unit of 124.5 fF, one LSB is 7.5 % of C
xs0u1 bit0 trim0 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; one switch a unit cap, Ron C about 1 % of a radian at ss and 1.08 V

* BIT 1
xc1u1 out bit1 cap_cmim w=9.05u l=9.05u
xc1u2 out bit1 cap_cmim w=9.05u l=9.05u
xs1u1 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs1u2 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* BIT 2
xc2u1 out bit2 cap_cmim w=9.05u l=9.05u
xc2u2 out bit2 cap_cmim w=9.05u l=9.05u
xc2u3 out bit2 cap_cmim w=9.05u l=9.05u
xc2u4 out bit2 cap_cmim w=9.05u l=9.05u
xs2u1 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u2 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u3 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u4 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends ppf_arm3


.subckt ppf_arm4 own lag out trim2 trim1 trim0 vdd vss

* RESISTOR
xra own middle vss rppd w=2u l=22.9u b=0  ; two 3 kohm halves for the common-centroid row
xrb middle out vss rppd w=2u l=22.9u b=0

* FIXED CAPACITOR
xcf1 out lag cap_cmim w=8.45u l=8.5u  ; four units give about 0.74 C (0.59 pF at mid-code)
xcf2 out lag cap_cmim w=8.45u l=8.5u
xcf3 out lag cap_cmim w=8.45u l=8.5u
xcf4 out lag cap_cmim w=8.45u l=8.5u

* BIT 0
xc0u1 out bit0 cap_cmim w=5.35u l=5.4u  ; unit of 44.2 fF, one LSB is 7.5 % of C
xs0u1 bit0 trim0 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; one switch a unit cap, Ron C about 1 % of a radian at ss and 1.08 V

* BIT 1
xc1u1 out bit1 cap_cmim w=5.35u l=5.4u
xc1u2 out bit1 cap_cmim w=5.35u l=5.4u
xs1u1 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs1u2 bit1 trim1 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* BIT 2
xc2u1 out bit2 cap_cmim w=5.35u l=5.4u
xc2u2 out bit2 cap_cmim w=5.35u l=5.4u
xc2u3 out bit2 cap_cmim w=5.35u l=5.4u
xc2u4 out bit2 cap_cmim w=5.35u l=5.4u
xs2u1 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u2 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u3 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2u4 bit2 trim2 lag vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends ppf_arm4


.subckt ppf_array vdd vss trim2 trim1 trim0
+ in1ip in1qp in1in in1qn out1ip out1qp out1in out1qn
+ in2ip in2qp in2in in2qn out2ip out2qp out2in out2qn
+ in3ip in3qp in3in in3qn out3ip out3qp out3in out3qn
+ in4ip in4qp in4in in4qn out4ip out4qp out4in out4qn

* STAGE 1
xarm1ip in1ip in1qp out1ip trim2 trim1 trim0 vdd vss ppf_arm1
xarm1qp in1qp in1in out1qp trim2 trim1 trim0 vdd vss ppf_arm1
xarm1in in1in in1qn out1in trim2 trim1 trim0 vdd vss ppf_arm1
xarm1qn in1qn in1ip out1qn trim2 trim1 trim0 vdd vss ppf_arm1

* STAGE 2
xarm2ip in2ip in2qp out2ip trim2 trim1 trim0 vdd vss ppf_arm2
xarm2qp in2qp in2in out2qp trim2 trim1 trim0 vdd vss ppf_arm2
xarm2in in2in in2qn out2in trim2 trim1 trim0 vdd vss ppf_arm2
xarm2qn in2qn in2ip out2qn trim2 trim1 trim0 vdd vss ppf_arm2

* STAGE 3
xarm3ip in3ip in3qp out3ip trim2 trim1 trim0 vdd vss ppf_arm3
xarm3qp in3qp in3in out3qp trim2 trim1 trim0 vdd vss ppf_arm3
xarm3in in3in in3qn out3in trim2 trim1 trim0 vdd vss ppf_arm3
xarm3qn in3qn in3ip out3qn trim2 trim1 trim0 vdd vss ppf_arm3

* STAGE 4
xarm4ip in4ip in4qp out4ip trim2 trim1 trim0 vdd vss ppf_arm4
xarm4qp in4qp in4in out4qp trim2 trim1 trim0 vdd vss ppf_arm4
xarm4in in4in in4qn out4in trim2 trim1 trim0 vdd vss ppf_arm4
xarm4qn in4qn in4ip out4qn trim2 trim1 trim0 vdd vss ppf_arm4

* PIN PULLS
* An open pin rests at its level for code 4. Long devices conduct most at ff, 1.32 V and -40 C
* (about 1.5 times fast_hot), so the pulls are sized there for at most 0.7 uA into a driver. At
* fast_hot gate tunnelling, the pull's own and that of the switches on the pin, lifts an open low
* pin by 60 to 80 mV.
xpull2 trim2 vss vdd vdd sg13_lv_pmos w=0.15u l=16u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u  ; 0.44 uA at fast_hot, 0.66 uA at ff, -40 C
xpull1 trim1 vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u  ; 0.44 uA at fast_hot, 0.69 uA at ff, -40 C
xpull0 trim0 vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u

.ends ppf_array
