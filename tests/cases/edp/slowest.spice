* Y = A | B of ideal elements. Y follows a rising A 9 ns late and a falling A 5 ns late, and B the other way round,
* so the slowest rise is on A and the slowest fall on B. Each input has a capacitance to each rail, so that each
* input edge draws a charge of its own.
.subckt SLOWEST A B Y VPWR VGND VPB VNB
ca0 A VGND 2f
ca1 A VPWR 3f
cb0 B VGND 1f
cb1 B VPWR 4f
ba a_sense VGND v = v(A)
ta1 a_sense VGND a_early VGND z0=1k td=5n
ra1 a_early VGND 1k
ta2 a_sense VGND a_late VGND z0=1k td=9n
ra2 a_late VGND 1k
bb b_sense VGND v = v(B)
tb1 b_sense VGND b_early VGND z0=1k td=5n
rb1 b_early VGND 1k
tb2 b_sense VGND b_late VGND z0=1k td=9n
rb2 b_late VGND 1k
by Y VGND v = max(min(v(a_early), v(a_late)), max(v(b_early), v(b_late)))
.ends SLOWEST
