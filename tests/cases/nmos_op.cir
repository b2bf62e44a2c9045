kit nmos operating point
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
vd d 0 1.2
vg g 0 0.7
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
.end
