balfilt power with gated bias against bias held on
.include $ROOT/benches/fixture.spi

VSRC vin_src 0 {vdd/2}
VDUTY0 duty0 0 0
VDUTY1 duty1 0 0
* HOLD asserted after the gated window
VHOLD hold 0 pwl(0 0 1.4u 0 1.401u {vddd})

.control
set num_threads=1
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 0.2n 2.5u
* ten whole periods in each mode
meas tran i_vdd_gated avg i(vdd) from=0.7u to=1.3993u
meas tran i_vddd_gated avg i(vddd) from=0.7u to=1.3993u
meas tran i_vdd_held avg i(vdd) from=1.8u to=2.4993u
meas tran i_vddd_held avg i(vddd) from=1.8u to=2.4993u
let gated_mw = -1e3 * (v(vdd)[0] * i_vdd_gated + v(vddd)[0] * i_vddd_gated)
let held_mw = -1e3 * (v(vdd)[0] * i_vdd_held + v(vddd)[0] * i_vddd_held)
let ratio_pct = 100 * gated_mw / held_mw
echo "gated_mw = $&gated_mw"
echo "held_mw = $&held_mw"
echo "ratio_pct = $&ratio_pct"
.endc
.end
