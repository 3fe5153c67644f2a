* budboost top level
.include ../build/bb_ctrl.spice

.subckt budboost vddh vdd vss vref en sel0 sel1 sw0 sw1 sw2 sw3 sw4 rail load0 load1 load2 load3 load4 pgood

* Blocks
xosc en vref clk vdd vss bb_osc
xctrl clk en below sel0 sel1 pump_clk pgood tap_sel0 tap_sel1 tap_sel2 tap_sel3 discharge vdd vss bb_ctrl
xnol pump_clk na nb vdd vss bb_nol
xpump na nb rail vddh vdd vss bb_pump
xdiv rail tap tap_sel0 tap_sel1 tap_sel2 vss bb_div
xcmp tap vref below vdd vss bb_cmp
xdis rail discharge en vdd vss bb_dis

* Load drivers, one for each output
xdrv0 sw0 en load0 rail vdd vss bb_drv
xdrv1 sw1 en load1 rail vdd vss bb_drv
xdrv2 sw2 en load2 rail vdd vss bb_drv
xdrv3 sw3 en load3 rail vdd vss bb_drv
xdrv4 sw4 en load4 rail vdd vss bb_drv

* Reservoir, 11 x 25 pF of m3_1 with 11 x 25 pF of m3_2 stacked over it
* The m3_2 layer has its bottom plate (metal4) on the rail and its top plate on vss. 550 pF holds a single
* pump cycle at ff_hot under 100 mV.
xres1 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65 $ 25 pF unit
xres2 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres3 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres4 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres5 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres6 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres7 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres8 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres9 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres10 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres11 rail vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xres12 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65 $ 25 pF unit, stacked
xres13 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres14 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres15 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres16 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres17 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres18 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres19 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres20 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres21 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65
xres22 vss rail sky130_fd_pr__cap_mim_m3_2 W=111.65 L=111.65

* Supply decoupling
xdech1 vddh vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65 $ 2 x 25 pF holds the phase edges
xdech2 vddh vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65
xdecl1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=111.65 L=111.65 $ 25 pF for path B and the logic
xdecl2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=79.0 L=79.0 $ 12.5 pF

* Wire load estimates
cw_rail rail vss 1.0p $ rail across the reservoir and to the five drivers
cw_load0 load0 vss 0.1p
cw_load1 load1 vss 0.1p
cw_load2 load2 vss 0.1p
cw_load3 load3 vss 0.1p
cw_load4 load4 vss 0.1p
cw_clk clk vss 10f
cw_pump_clk pump_clk vss 20f
cw_below below vss 5f
cw_vref vref vss 50f
cw_pgood pgood vss 5f
cw_tap_sel0 tap_sel0 vss 5f
cw_tap_sel1 tap_sel1 vss 5f
cw_tap_sel2 tap_sel2 vss 5f
cw_tap_sel3 tap_sel3 vss 1f $ code 11 switches nothing, so its output ends at the controller
cw_discharge discharge vss 5f

.ends
