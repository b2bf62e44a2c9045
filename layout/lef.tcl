# Magic's own LEF of the drawn macro: every labelled port becomes a pin on its metal, the rest obstruction
gds readonly true
gds read build/gds/patpoly.gds
load patpoly
select top cell
port makeall

# DIRECTIONS AND USES
foreach pin {inip inin inqp inqn} { port $pin class input; port $pin use analog }
foreach pin {outip outin outqp outqn vcm} { port $pin class output; port $pin use analog }
foreach pin {trim2 trim1 trim0 band bandn} { port $pin class input; port $pin use signal }
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

lef write build/lef/patpoly.lef -hide
quit -noprompt
