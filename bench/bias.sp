bias generator: input pair gm against the typical corner and against 27 C, pair and DAC unit currents, supply current
.include $ROOT/build/bias.spice
.include $ROOT/build/cg_pair.spice
.include $ROOT/build/dac.spice
.include $ROOT/netlist/coil.spice

.options method=gear reltol=1e-4

* supply ramp and reference
vsupply vdd 0 pwl(0 0 1u {vdd})
vsense vdd bias_vdd 0
iref vdd iref 20u
rref vdd iref 1meg

X1 bias_vdd 0 iref vb vbn vcas bias

* the cascoded input pair on its coils, M1's drain current sensed in vdrain; vcas comes from its line
xpair in_p in_n out_p out_n gate_p gate_n drain_p drain_n vb vcas vdd 0 cg_pair
vdrain vdd load_p 0
xld_p load_p out_p coil l=4n q=10
xld_n vdd out_n coil l=4n q=10
xls_p in_p 0 coil l=24n q=10
xls_n in_n 0 coil l=24n q=10

* one DAC unit, code 1 with its tail at half the supply
ehalf half 0 vdd 0 0.5
vunit half unit_drain 0
xdac unit_drain vbn 0 0 d0 vdd 0 dac
rcode d0 vdd 1k

.control
* results kept in the const plot, which every run can reach
setplot const
let gm_own_ms = 0
let gm_ms = 0
let gm_typical_ms = 0
let id_ma = 0
let unit_ua = 0
let ibias_ma = 0
let vb_v = 0

* gm is read from M1's own model because a gate step moves its source on the coil and mixes in gmb
* the corner's process and supply at 27 C
save all @n.xpair.xm1.nsg13_lv_nmos[gm]
option temp=27
tran 20n 20u
let last = length(time) - 1
let const.gm_own_ms = @n.xpair.xm1.nsg13_lv_nmos[gm][last] * 1e3

* the corner itself; reset brings back its temperature
reset
save all @n.xpair.xm1.nsg13_lv_nmos[gm]
tran 20n 20u
let last = length(time) - 1
let const.gm_ms = @n.xpair.xm1.nsg13_lv_nmos[gm][last] * 1e3
let const.id_ma = i(vdrain)[last] * 1e3
let const.unit_ua = i(vunit)[last] * 1e6
let const.ibias_ma = i(vsense)[last] * 1e3
let const.vb_v = v(vb)[last]

* The typical corner, tt at 1.2 V and 27 C. The corner's .lib sections stay loaded, so the
* kit's corner parameters are set to their values in its mos_tt, res_typ and cap_typ sections.
alterparam sg13g2_lv_nmos_vfbo=1.0
alterparam sg13g2_lv_nmos_ctl=1.2080
alterparam sg13g2_lv_nmos_rsw1=0.7200
alterparam sg13g2_lv_nmos_muew=0.8500
alterparam sg13g2_lv_nmos_dphibo=0.9915
alterparam sg13g2_lv_nmos_dphibl=0.9693
alterparam sg13g2_lv_nmos_dphibw=0.9749
alterparam sg13g2_lv_nmos_dphiblw=0.9754
alterparam sg13g2_lv_nmos_themuo=0.8757
alterparam sg13g2_lv_nmos_thesatl=0.7850
alterparam sg13g2_lv_nmos_thesatw=1.5000
alterparam sg13g2_lv_nmos_thesatlw=0.6127
alterparam sg13g2_lv_nmos_toxo=1.0000
alterparam sg13g2_lv_nmos_toxovo=1.0000
alterparam sg13g2_lv_nmos_cjorbot=1.0000
alterparam sg13g2_lv_nmos_cjorsti=1.0000
alterparam sg13g2_lv_nmos_cjorgat=1.0000
alterparam sg13g2_lv_pmos_vfbo=1.0
alterparam sg13g2_lv_pmos_ctl=1.9570
alterparam sg13g2_lv_pmos_rsw1=0.7720
alterparam sg13g2_lv_pmos_muew=1.0520
alterparam sg13g2_lv_pmos_dphibo=0.9050
alterparam sg13g2_lv_pmos_dphibl=0.8550
alterparam sg13g2_lv_pmos_dphibw=-1.5800
alterparam sg13g2_lv_pmos_dphiblw=1.0000
alterparam sg13g2_lv_pmos_themuo=0.9580
alterparam sg13g2_lv_pmos_thesatl=0.5510
alterparam sg13g2_lv_pmos_thesatw=1.0800
alterparam sg13g2_lv_pmos_thesatlw=1.0000
alterparam sg13g2_lv_pmos_toxo=1.0000
alterparam sg13g2_lv_pmos_toxovo=1.0000
alterparam sg13g2_lv_pmos_cjorbot=1.0000
alterparam sg13g2_lv_pmos_cjorsti=1.0000
alterparam sg13g2_lv_pmos_cjorgat=1.0000
alterparam rsh_rsil=7.0
alterparam cap_carea=1.5e-15
alterparam cap_cpara=1.0
alterparam vdd=1.2
reset
option temp=27
save all @n.xpair.xm1.nsg13_lv_nmos[gm]
tran 20n 20u
let last = length(time) - 1
let const.gm_typical_ms = @n.xpair.xm1.nsg13_lv_nmos[gm][last] * 1e3
setplot const

* against the typical corner, and the drift from the corner's own 27 C run
let gm_error_pct = abs(gm_ms / gm_typical_ms - 1) * 100
let gm_drift_pct = (gm_ms / gm_own_ms - 1) * 100

* a dead bias prints no figure
if gm_ms > 1 and gm_own_ms > 1 and gm_typical_ms > 1
  print gm_ms gm_own_ms gm_typical_ms gm_error_pct gm_drift_pct id_ma unit_ua ibias_ma vb_v
end
.endc
.end
