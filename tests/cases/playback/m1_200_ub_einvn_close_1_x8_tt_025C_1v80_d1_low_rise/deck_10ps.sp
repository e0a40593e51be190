* m1_200_ub_einvn_close_1_x8_tt_025C_1v80_d1_low_rise_10ps playback of write_path_spice
.option gmin=1e-15
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 25

.include /work/main/build/extracted/ub_einvn_close_1.spice
.include /work/main/build/extracted/c/sky130_fd_sc_hd__buf_1.spice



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

xstage1 A1 d1__A stage1
xstage2 d1__A d1__Z r__A stage2
xstage3 r__A r__X X stage3

***************
* Stage subckts
***************

.subckt stage1 A1 d1__A
* Net A1
* Net has no parasitics.
R1 A1 d1__A 1.000e-04
.ends

.subckt stage2 d1__A d1__Z r__A
* Gate d1 A -> Z
xd1 d1__A d1__TE_B d1__VGND d1__VNB d1__VPB d1__VPWR d1__Z ub_einvn_close_1
v1 d1__TE_B 0 0.000
v2 d1__VGND 0 0.000
v3 d1__VNB 0 0.000
v4 d1__VPB 0 1.800
v5 d1__VPWR 0 1.800

* Load pins
* Net bus
R1 bus_31 bus_10 4.433e+00
R2 bus_10 bus_11 1.704e+00
R3 bus_11 bus_12 4.433e+00
R4 bus_30 bus_7 4.433e+00
R5 bus_7 bus_8 1.704e+00
R6 bus_8 bus_9 4.433e+00
R7 bus_29 bus_4 4.433e+00
R8 bus_4 bus_5 1.704e+00
R9 bus_5 bus_6 4.433e+00
R10 d1__Z bus_1 4.454e+00
R11 bus_1 bus_2 1.712e+00
R12 bus_2 bus_3 4.454e+00
R13 bus_3 bus_6 3.025e+01
R14 bus_6 bus_9 3.032e+01
R15 bus_9 bus_12 3.032e+01
R16 bus_12 bus_15 3.032e+01
R17 bus_33 bus_16 4.433e+00
R18 bus_16 bus_17 1.704e+00
R19 bus_17 bus_18 4.433e+00
R20 bus_34 bus_19 4.433e+00
R21 bus_19 bus_20 1.704e+00
R22 bus_20 bus_21 4.433e+00
R23 bus_35 bus_22 4.433e+00
R24 bus_22 bus_23 1.704e+00
R25 bus_23 bus_25 4.433e+00
R26 bus_25 bus_24 4.481e+00
R27 bus_24 bus_27 3.043e+01
R28 bus_27 bus_26 2.873e+00
R29 bus_26 r__A 1.374e+01
R30 bus_21 bus_25 3.032e+01
R31 bus_18 bus_21 3.032e+01
R32 bus_15 bus_18 3.032e+01
R33 bus_32 bus_13 4.388e+00
R34 bus_13 bus_14 1.687e+00
R35 bus_15 bus_14 4.490e+00
C1 bus_1 0 7.596e-17
C2 bus_10 0 2.817e-16
C3 bus_11 0 2.817e-16
C4 bus_12 0 2.388e-15
C5 bus_13 0 3.011e-16
C6 bus_14 0 3.011e-16
C7 bus_15 0 2.378e-15
C8 bus_16 0 2.817e-16
C9 bus_17 0 2.817e-16
C10 bus_18 0 2.388e-15
C11 bus_19 0 2.817e-16
C12 bus_2 0 7.596e-17
C13 bus_20 0 2.817e-16
C14 bus_21 0 2.533e-15
C15 bus_22 0 2.894e-16
C16 bus_23 0 2.894e-16
C17 bus_24 0 1.158e-15
C18 bus_25 0 1.334e-15
C19 bus_26 0 1.093e-16
C20 bus_27 0 1.267e-15
* parked driver d2
xpark2 park2_a park2_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_29 ub_einvn_close_1
vpark2_a park2_a 0 0
vpark2_enable park2_enable 0 1.8
C22 bus_3 0 1.342e-15
* parked driver d3
xpark3 park3_a park3_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_30 ub_einvn_close_1
vpark3_a park3_a 0 0
vpark3_enable park3_enable 0 1.8
* parked driver d4
xpark4 park4_a park4_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_31 ub_einvn_close_1
vpark4_a park4_a 0 0
vpark4_enable park4_enable 0 1.8
* parked driver d5
xpark5 park5_a park5_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_32 ub_einvn_close_1
vpark5_a park5_a 0 0
vpark5_enable park5_enable 0 1.8
* parked driver d6
xpark6 park6_a park6_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_33 ub_einvn_close_1
vpark6_a park6_a 0 0
vpark6_enable park6_enable 0 1.8
* parked driver d7
xpark7 park7_a park7_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_34 ub_einvn_close_1
vpark7_a park7_a 0 0
vpark7_enable park7_enable 0 1.8
* parked driver d8
xpark8 park8_a park8_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_35 ub_einvn_close_1
vpark8_a park8_a 0 0
vpark8_enable park8_enable 0 1.8
C29 bus_4 0 2.863e-16
C30 bus_5 0 2.863e-16
C31 bus_6 0 2.622e-15
C32 bus_7 0 2.817e-16
C33 bus_8 0 2.817e-16
C34 bus_9 0 2.479e-15
vpark_vpwr park_vpwr 0 1.8
vpark_vgnd park_vgnd 0 0
.ends

.subckt stage3 r__A r__X X
* Gate r A -> X
xr r__A r__VGND r__VNB r__VPB r__VPWR r__X sky130_fd_sc_hd__buf_1
v1 r__VGND 0 0.000
v2 r__VNB 0 0.000
v3 r__VPB 0 1.800
v4 r__VPWR 0 1.800

* Load pins
* Net X
* Net has no parasitics.
R1 r__X X 1.000e-04
.ends

.control
set num_threads=1
tran 5e-13 5.38926e-09 0 5e-12
meas tran z_delay trig v(a1) val=0.9 fall=1 targ v(d1__z) val=0.9 rise=1
meas tran z_transition trig v(d1__z) val=0.36 rise=1 targ v(d1__z) val=1.44 rise=1
meas tran wire_delay trig v(d1__z) val=0.9 rise=1 targ v(r__a) val=0.9 rise=1
meas tran receiver_input_transition trig v(r__a) val=0.36 rise=1 targ v(r__a) val=1.44 rise=1
meas tran receiver_delay trig v(r__a) val=0.9 rise=1 targ v(r__x) val=0.9 rise=1
meas tran receiver_transition trig v(r__x) val=0.36 rise=1 targ v(r__x) val=1.44 rise=1
meas tran arrival trig v(a1) val=0.9 fall=1 targ v(x) val=0.9 rise=1
let steps = length(time)
if steps > 200000
  echo step_limit
  quit 3
end
.endc
.end
