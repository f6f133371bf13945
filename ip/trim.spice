* Trim string between the follower sources: binary-weighted triode segments with bypass switches

* one unit of the string, a long narrow low-Vt device kept in triode
.subckt trim_unit a b g vss
xr a g b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt trim_seg2 a b g vss
x1 a m g vss trim_unit
x2 m b g vss trim_unit
.ends

.subckt trim_seg4 a b g vss
x1 a m g vss trim_seg2
x2 m b g vss trim_seg2
.ends

.subckt trim_seg8 a b g vss
x1 a m g vss trim_seg4
x2 m b g vss trim_seg4
.ends

.subckt trim_seg16 a b g vss
x1 a m g vss trim_seg8
x2 m b g vss trim_seg8
.ends

* bypass switch, on when its trim bit is high
.subckt trim_switch a b t vss
xs a t b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* one half of the string, from a follower source to the mid-point
.subckt trim_half end mid g t4 t3 t2 t1 t0 vss
xf8 end n0 g vss trim_seg8
xf2 n0 n1 g vss trim_seg2
xf4 n1 n2 g vss trim_seg4
xb4 n2 n3 g vss trim_seg16
xs4 n2 n3 t4 vss trim_switch
xb3 n3 n4 g vss trim_seg8
xs3 n3 n4 t3 vss trim_switch
xb2 n4 n5 g vss trim_seg4
xs2 n4 n5 t2 vss trim_switch
xb1 n5 n6 g vss trim_seg2
xs1 n5 n6 t1 vss trim_switch
xb0 n6 mid g vss trim_unit
xs0 n6 mid t0 vss trim_switch
.ends

.subckt trim sa sb vtg t4 t3 t2 t1 t0 vss
xa sa mid vtg t4 t3 t2 t1 t0 vss trim_half
xb sb mid vtg t4 t3 t2 t1 t0 vss trim_half
.ends
