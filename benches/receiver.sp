* RECEIVER AROUND THE MACRO
.include ../cells/patpoly.spice
.include ../build/route_loads.spice
.param cm_offset=0 code2=1 code1=0 code0=0 band=0

xdut vdd 0 inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn patpoly
* route loads from the macro's extraction, the internal nets reached by ngspice's hierarchical names
xroutes 0 inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn
+ xdut.g1ip xdut.g1qp xdut.g1in xdut.g1qn xdut.d1ip xdut.d1qp xdut.d1in xdut.d1qn
+ xdut.g2ip xdut.g2qp xdut.g2in xdut.g2qn xdut.d2ip xdut.d2qp xdut.d2in xdut.d2qn
+ xdut.g3ip xdut.g3qp xdut.g3in xdut.g3qn xdut.d3ip xdut.d3qp xdut.d3in xdut.d3qn
+ xdut.g4ip xdut.g4qp xdut.g4in xdut.g4qn xdut.vbn
+ xdut.d4ip xdut.d4qp xdut.d4in xdut.d4qn
+ patpoly_routes

* mixer, 800 ohm a leg, common mode at vcm
ecm mixer_cm 0 vcm 0 1
voffset mixer mixer_cm dc {cm_offset}
vacip srcip mixer dc 0 ac 0.5 0
vacqp srcqp mixer dc 0 ac 0.5 -90
vacin srcin mixer dc 0 ac 0.5 180
vacqn srcqn mixer dc 0 ac 0.5 90
rmixerip srcip inip 800
rmixerqp srcqp inqp 800
rmixerin srcin inin 800
rmixerqn srcqn inqn 800

* output loads
cloadip outip 0 1p
cloadqp outqp 0 1p
cloadin outin 0 1p
cloadqn outqn 0 1p

* trim pins follow the supply through 1 kohm
btrim2 pin2 0 v = {code2}*v(vdd)
btrim1 pin1 0 v = {code1}*v(vdd)
btrim0 pin0 0 v = {code0}*v(vdd)
rtrim2 pin2 trim2 1k
rtrim1 pin1 trim1 1k
rtrim0 pin0 trim0 1k

* band pin and its complement
bband pinband 0 v = {band}*v(vdd)
bbandn pinbandn 0 v = (1 - {band})*v(vdd)  ; braces expand as text, so the difference needs its own parentheses
rband pinband band 1k
rbandn pinbandn bandn 1k
