bias generator: input pair gm, pair and DAC unit currents, supply current
.include $ROOT/build/bias.spice

* gm at tt, 1.2 V, 27 C, carried into the control block as a node voltage
.param gm_nominal_ms=13.33
vnominal nominal 0 {gm_nominal_ms}
rnominal nominal 0 1meg

.options method=gear reltol=1e-4

* supply ramp and reference
vsupply vdd 0 pwl(0 0 1u {vdd})
vsense vdd bias_vdd 0
iref vdd iref 20u
rref vdd iref 1meg

X1 bias_vdd 0 iref vb vbn bias

* input pair device copy
rgate vb gate 7.5k
vdrain vdd drain 0
XM1 drain gate source 0 sg13_lv_nmos w=40u l=0.13u ng=20
rsource source 0 14.78

* DAC unit copy
ehalf half 0 vdd 0 0.5
vunit half unit_drain 0
XMU unit_drain vbn 0 0 sg13_lv_nmos w=30u l=2u ng=6

.control
save all @n.xm1.nsg13_lv_nmos[gm]
tran 20n 20u

* operating point at the end of the run
* gm comes from the copy's own model because a gate step moves the source on 14.78 ohm and mixes in gmb
let last = length(time) - 1
let gm_ms = @n.xm1.nsg13_lv_nmos[gm][last] * 1e3
let id_ma = i(vdrain)[last] * 1e3
let unit_ua = i(vunit)[last] * 1e6
let ibias_ma = i(vsense)[last] * 1e3
let gm_error_pct = abs(gm_ms / v(nominal)[last] - 1) * 100
let vb_v = v(vb)[last]

* a dead bias prints no figure
if gm_ms > 1
  print gm_ms id_ma unit_ua ibias_ma gm_error_pct vb_v
end
.endc
.end
