vcmrf replica: diode-connected MG over an MT replica, fed by a current 3 % off
.lib cornerMOSlv.lib mos_tt
.temp 27
vdd vdd 0 1.2
vtail vtail 0 0.3599
ifeed vdd g 2m
xmg g g t 0 sg13_lv_nmos w=240u l=0.13u ng=48
xmt t vtail 0 0 sg13_lv_nmos w=620u l=0.5u ng=124
.control
set num_threads=1
alter ifeed 1.94m
op
print v(t) v(g)
alter ifeed 2m
op
print v(t) v(g)
alter ifeed 2.06m
op
print v(t) v(g)
.endc
.end
