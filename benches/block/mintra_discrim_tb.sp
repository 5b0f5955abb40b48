mintra_discrim testbench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include ../../build/netlist/mintra_discrim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 reltol=1e-4

* supply and bias
Vdd vdd 0 {supply}
Iib vdd ib 1u

* shaper output: baseline, slow ramps, CR-RC^3 pulses of 14.4 mV and 650 mV
.param vbl=0.25 tau={2u/3}
.func crrc3(t) {(t > 0) * pwr(t / (3 * tau), 3) * exp(3 - t / tau)}
.func ramp(t, t0) {min(max(t - t0, 0), 50u) / 50u - min(max(t - t0 - 60u, 0), 50u) / 50u}
Vnoise noise 0 trnoise(0.5m 50n 0 0)
Bsig sig 0 v = vbl + 17.2m * (ramp(time, 10u) + ramp(time, 130u))
+ + v(noise) * (time > 130u) * (time < 250u)
+ + 14.4m * crrc3(time - 250u) + 650m * crrc3(time - 280u)
Rsig sig inp 1k
Vthr thr 0 {vbl + 7.2m}
Rthr thr inn 10k

* device under test
Xdut vdd 0 ib inp inn out mintra_discrim

* load: a flop clock input, one gate input and a wire
Xflop out vdd rst 0 0 vdd vdd qflop sky130_fd_sc_hd__dfrtp_1
Vrst rst 0 {supply}
Xgate out 0 0 vdd vdd qgate sky130_fd_sc_hd__inv_1
Cwire out 0 10f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd)
echo "operating point at baseline"
op
let isupply = -i(vdd)
let vmid = v(vdd) / 2
set vmid = "$&vmid"
print isupply

echo "transient: ramps, noisy ramp, 14.4 mV and 650 mV pulses"
tran 10n 320u 0 20n
let vd = v(inp) - v(inn)

* firing and release levels on the slow clean ramp
meas tran fire_level find vd when v(out)=$vmid rise=1 from=10u to=125u
meas tran release_level find vd when v(out)=$vmid fall=1 from=10u to=125u

* count rising edges: baseline, clean ramp, noisy ramp, large pulse
let dig = v(out) gt $vmid
let tt = time
let n = length(dig)
let quiet = 0
let ramp_clean = 0
let ramp_noisy = 0
let big = 0
let k = 1
while k lt n
  let now = dig[k]
  let before = dig[k-1]
  let at = tt[k]
  if now gt before
    if at lt 10u
      let quiet = quiet + 1
    end
    if at gt 10u and at lt 125u
      let ramp_clean = ramp_clean + 1
    end
    if at gt 130u and at lt 250u
      let ramp_noisy = ramp_noisy + 1
    end
    if at gt 280u
      let big = big + 1
    end
  end
  let k = k + 1
end

* delay after threshold crossing for a 14.4 mV pulse
meas tran t_cross when vd=0 rise=1 from=250u to=260u
meas tran t_fire when v(out)=$vmid rise=1 from=250u to=260u
let delay = t_fire - t_cross

* large pulse releases before the end of the run
meas tran t_big_release when v(out)=$vmid fall=1 from=280u to=320u
let big_release = t_big_release - 280u

meas tran isupply_avg avg i(vdd) from=1u to=10u
let supply_current = -isupply_avg

echo "figures"
print fire_level release_level delay supply_current
print quiet ramp_clean ramp_noisy big big_release
.endc
.end
