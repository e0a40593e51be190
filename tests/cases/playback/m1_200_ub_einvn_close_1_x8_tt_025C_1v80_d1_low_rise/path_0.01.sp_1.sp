* Path from A1 v to X ^
.include "/work/main/build/playback/m1_200_ub_einvn_close_1_x8_tt_025C_1v80_d1_low_rise/models.sp"
.include "path_0.01.sp_1.subckt"
.tran 1e-13 3.86e-09

.print tran v(A1) v(d1/A) v(d1/Z) v(r/A) v(r/X) v(X)

**************
* Input source
**************

v1 A1 0 pwl(
+0.000e+00 1.800e+00
+1.667e-11 0.000e+00
+3.858e-09 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 A1 d1/A stage1
xstage2 d1/A d1/Z r/A stage2
xstage3 r/A r/X X stage3

***************
* Stage subckts
***************

.subckt stage1 A1 d1/A
* Net A1
* Net has no parasitics.
R1 A1 d1/A 1.000e-04
.ends

.subckt stage2 d1/A d1/Z r/A
* Gate d1 A -> Z
xd1 d1/A d1/TE_B d1/Z d1/VGND d1/VNB d1/VPB d1/VPWR ub_einvn_close_1
v1 d1/TE_B 0 0.000
v2 d1/VGND 0 0.000
v3 d1/VNB 0 0.000
v4 d1/VPB 0 1.800
v5 d1/VPWR 0 1.800

* Load pins
* Net bus
R1 bus:31 bus:10 4.433e+00
R2 bus:10 bus:11 1.704e+00
R3 bus:11 bus:12 4.433e+00
R4 bus:30 bus:7 4.433e+00
R5 bus:7 bus:8 1.704e+00
R6 bus:8 bus:9 4.433e+00
R7 bus:29 bus:4 4.433e+00
R8 bus:4 bus:5 1.704e+00
R9 bus:5 bus:6 4.433e+00
R10 d1/Z bus:1 4.454e+00
R11 bus:1 bus:2 1.712e+00
R12 bus:2 bus:3 4.454e+00
R13 bus:3 bus:6 3.025e+01
R14 bus:6 bus:9 3.032e+01
R15 bus:9 bus:12 3.032e+01
R16 bus:12 bus:15 3.032e+01
R17 bus:33 bus:16 4.433e+00
R18 bus:16 bus:17 1.704e+00
R19 bus:17 bus:18 4.433e+00
R20 bus:34 bus:19 4.433e+00
R21 bus:19 bus:20 1.704e+00
R22 bus:20 bus:21 4.433e+00
R23 bus:35 bus:22 4.433e+00
R24 bus:22 bus:23 1.704e+00
R25 bus:23 bus:25 4.433e+00
R26 bus:25 bus:24 4.481e+00
R27 bus:24 bus:27 3.043e+01
R28 bus:27 bus:26 2.873e+00
R29 bus:26 r/A 1.374e+01
R30 bus:21 bus:25 3.032e+01
R31 bus:18 bus:21 3.032e+01
R32 bus:15 bus:18 3.032e+01
R33 bus:32 bus:13 4.388e+00
R34 bus:13 bus:14 1.687e+00
R35 bus:15 bus:14 4.490e+00
C1 bus:1 0 7.596e-17
C2 bus:10 0 2.817e-16
C3 bus:11 0 2.817e-16
C4 bus:12 0 2.388e-15
C5 bus:13 0 3.011e-16
C6 bus:14 0 3.011e-16
C7 bus:15 0 2.378e-15
C8 bus:16 0 2.817e-16
C9 bus:17 0 2.817e-16
C10 bus:18 0 2.388e-15
C11 bus:19 0 2.817e-16
C12 bus:2 0 7.596e-17
C13 bus:20 0 2.817e-16
C14 bus:21 0 2.533e-15
C15 bus:22 0 2.894e-16
C16 bus:23 0 2.894e-16
C17 bus:24 0 1.158e-15
C18 bus:25 0 1.334e-15
C19 bus:26 0 1.093e-16
C20 bus:27 0 1.267e-15
C21 bus:29 0 1.965e-15
C22 bus:3 0 1.342e-15
C23 bus:30 0 1.965e-15
C24 bus:31 0 1.965e-15
C25 bus:32 0 1.965e-15
C26 bus:33 0 1.965e-15
C27 bus:34 0 1.965e-15
C28 bus:35 0 1.965e-15
C29 bus:4 0 2.863e-16
C30 bus:5 0 2.863e-16
C31 bus:6 0 2.622e-15
C32 bus:7 0 2.817e-16
C33 bus:8 0 2.817e-16
C34 bus:9 0 2.479e-15
.ends

.subckt stage3 r/A r/X X
* Gate r A -> X
xr r/A r/X r/VGND r/VNB r/VPB r/VPWR sky130_fd_sc_hd__buf_1
v1 r/VGND 0 0.000
v2 r/VNB 0 0.000
v3 r/VPB 0 1.800
v4 r/VPWR 0 1.800

* Load pins
* Net X
* Net has no parasitics.
R1 r/X X 1.000e-04
.ends

.end
