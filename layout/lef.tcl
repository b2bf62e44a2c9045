# Magic's own LEF of the drawn macro: every labelled port becomes a pin on its metal, the rest obstruction
gds readonly true
gds read build/gds/patpoly.gds
load patpoly
select top cell
port makeall
lef write build/lef/patpoly.lef -hide
quit -noprompt
