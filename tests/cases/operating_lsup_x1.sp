* lsup_x1 operating points
* header
.include "/cases/lsup_x1.spice"
xdut a y iovdd vdd vss poc lsup_x1
vvss vss 0 0
vpoc poc 0 0
cload y 0 10f
va a 0 0
vvdd vdd 0 1.2
viovdd iovdd 0 3.3
.nodeset v(xdut.hg)=3.3 v(xdut.d)=0
.option reltol=1e-5 itl1=1000
.control
set num_threads=1
alter va dc=0
alter vvdd dc=1.2
alter viovdd dc=3.3
op
let a0_v_b = v(xdut.b)
let a0_v_d = v(xdut.d)
let a0_v_g = v(xdut.g)
let a0_v_hb = v(xdut.hb)
let a0_v_hd = v(xdut.hd)
let a0_v_hg = v(xdut.hg)
let a0_v_hs = v(xdut.hs)
let a0_v_s = v(xdut.s)
let a0_i_vdd = i(vvdd)
let a0_i_iovdd = i(viovdd)
print a0_v_b a0_v_d a0_v_g a0_v_hb a0_v_hd a0_v_hg a0_v_hs a0_v_s a0_i_vdd a0_i_iovdd
alter va dc=1.2
alter vvdd dc=1.2
alter viovdd dc=0
op
let iovdd_off_a1_v_b = v(xdut.b)
let iovdd_off_a1_v_d = v(xdut.d)
let iovdd_off_a1_v_g = v(xdut.g)
let iovdd_off_a1_v_hb = v(xdut.hb)
let iovdd_off_a1_v_hd = v(xdut.hd)
let iovdd_off_a1_v_hg = v(xdut.hg)
let iovdd_off_a1_v_hs = v(xdut.hs)
let iovdd_off_a1_v_s = v(xdut.s)
let iovdd_off_a1_i_vdd = i(vvdd)
let iovdd_off_a1_i_iovdd = i(viovdd)
print iovdd_off_a1_v_b iovdd_off_a1_v_d iovdd_off_a1_v_g iovdd_off_a1_v_hb iovdd_off_a1_v_hd iovdd_off_a1_v_hg iovdd_off_a1_v_hs iovdd_off_a1_v_s iovdd_off_a1_i_vdd iovdd_off_a1_i_iovdd
.endc
.end
