* stand-ins for the two kit devices of seed_inv, level-1 models with no subthreshold current, so that a bench of
* ideal cells runs without the kit and every node settles to its rail
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
m1 d g s b stand_in_n w={w*1e-6} l={l*1e-6}
c1 d b 0.1f
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
m1 d g s b stand_in_p w={w*1e-6} l={l*1e-6}
c1 d b 0.1f
.ends sky130_fd_pr__pfet_01v8
.model stand_in_n nmos level=1 vto=0.2 kp=100u
.model stand_in_p pmos level=1 vto=-0.2 kp=50u
.temp 25
