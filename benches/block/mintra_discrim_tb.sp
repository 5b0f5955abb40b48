mintra_discrim testbench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include ../../build/netlist/mintra_discrim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 reltol=1e-4

* Mismatch seeds for the offset loop, which needs about 10 s a seed. Set 0 to skip it.
.param mc_runs=30
Vmc_runs mc_runs 0 {mc_runs}

* supply and bias
Vdd vdd 0 {supply}
Iib vdd ib 1u

* shaper output: baseline, slow ramps, CR-RC^3 pulses (2 us peaking)
* The mismatch loop sets ramp_only=1, which leaves only a 0.2 mV/us ramp through INN.
.param vbl=0.25 vth=0.2572 tau={2u/3} ramp_only=0
.func crrc3(t) {(t > 0) * pwr(t / (3 * tau), 3) * exp(3 - t / tau)}
.func ramp(t, t0) {min(max(t - t0, 0), 50u) / 50u - min(max(t - t0 - 60u, 0), 50u) / 50u}
Vnoise noise 0 trnoise(0.5m 50n 0 0)
Bsig sig 0 v = {ramp_only} * (vth - 6m + 200 * time) + (1 - {ramp_only}) * (vbl
+ + 17.2m * (ramp(time, 10u) + ramp(time, 130u))
+ + v(noise) * (time > 130u) * (time < 250u)
+ + 14.4m * crrc3(time - 250u) + 650m * crrc3(time - 280u)
+ + (vth - vbl + 0.5m) * crrc3(time - 320u) + (vth - vbl + 1m) * crrc3(time - 335u)
+ + (vth - vbl + 2m) * crrc3(time - 350u) + (vth - vbl + 3m) * crrc3(time - 365u)
+ + 800m * crrc3(time - 380u))
Rsig sig inp 1k
Vthr thr 0 {vth}
Rthr thr inn 10k

* AC current for the input capacitance, idle in the transient
Iac 0 inp dc 0 ac 1

* device under test
Xdut vdd 0 ib inp inn out mintra_discrim

* load: a flop clock input, one gate input and a wire
Xflop out vdd rst 0 0 vdd vdd qflop sky130_fd_sc_hd__dfrtp_1
Vrst rst 0 {supply}
Xgate out 0 0 vdd vdd qgate sky130_fd_sc_hd__inv_1
Cwire out 0 10f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd) v(mc_runs)

echo "operating point at baseline"
op
let supply_current = -i(vdd)
let runs = v(mc_runs)
set runs = "$&runs"
let vmid = v(vdd) / 2
set vmid = "$&vmid"
print supply_current

echo "input capacitance at baseline"
ac dec 1 10k 100k
let cin_all = imag(1 / v(inp)) / (2 * pi * frequency)
let cin_10k = real(cin_all[0])
let cin_100k = real(cin_all[1])
print cin_10k cin_100k

echo "transient: ramps, noisy ramp, 600 e- and 650 mV pulses, pulses near threshold, 800 mV pulse"
tran 10n 400u 0 20n
let vd = v(inp) - v(inn)

* firing and release levels on the slow clean ramp
meas tran fire_level find vd when v(out)=$vmid rise=1 from=10u to=125u
meas tran release_level find vd when v(out)=$vmid fall=1 from=10u to=125u

* rising edges per window
let dig = v(out) gt $vmid
let tt = time
let n = length(dig)
let quiet = 0
let ramp_clean = 0
let ramp_noisy = 0
let big = 0
let od05_edges = 0
let od1_edges = 0
let od2_edges = 0
let od3_edges = 0
let full_edges = 0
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
    if at gt 280u and at lt 320u
      let big = big + 1
    end
    if at gt 320u and at lt 335u
      let od05_edges = od05_edges + 1
    end
    if at gt 335u and at lt 350u
      let od1_edges = od1_edges + 1
    end
    if at gt 350u and at lt 365u
      let od2_edges = od2_edges + 1
    end
    if at gt 365u and at lt 380u
      let od3_edges = od3_edges + 1
    end
    if at gt 380u
      let full_edges = full_edges + 1
    end
  end
  let k = k + 1
end

* delay after the threshold crossing for a 14.4 mV (600 e-) pulse
meas tran t_cross when vd=0 rise=1 from=250u to=260u
meas tran t_fire when v(out)=$vmid rise=1 from=250u to=260u
let delay_600e = t_fire - t_cross

* large pulses release before the next window
meas tran t_big_release when v(out)=$vmid fall=1 from=280u to=320u
let big_release = t_big_release - 280u
meas tran t_full_release when v(out)=$vmid fall=1 from=380u to=400u
let full_release = t_full_release - 380u

* pulses 0.5, 1, 2 and 3 mV over threshold: delay from the crossing, -1 if no edge
let od05_delay = -1
let od1_delay = -1
let od2_delay = -1
let od3_delay = -1
if od05_edges gt 0
  meas tran c05 when vd=0 rise=1 from=320u to=335u
  meas tran f05 when v(out)=$vmid rise=1 from=320u to=335u
  let od05_delay = f05 - c05
end
if od1_edges gt 0
  meas tran c1 when vd=0 rise=1 from=335u to=350u
  meas tran f1 when v(out)=$vmid rise=1 from=335u to=350u
  let od1_delay = f1 - c1
end
if od2_edges gt 0
  meas tran c2 when vd=0 rise=1 from=350u to=365u
  meas tran f2 when v(out)=$vmid rise=1 from=350u to=365u
  let od2_delay = f2 - c2
end
if od3_edges gt 0
  meas tran c3 when vd=0 rise=1 from=365u to=380u
  meas tran f3 when v(out)=$vmid rise=1 from=365u to=380u
  let od3_delay = f3 - c3
end

echo "figures"
print fire_level release_level delay_600e
print quiet ramp_clean ramp_noisy big big_release full_edges full_release
print od05_edges od05_delay od1_edges od1_delay od2_edges od2_delay od3_edges od3_delay

* Offset from mismatch: firing level on a 0.2 mV/us ramp from 6 mV below INN. The start
* must lie below the release level of every seed, or the operating point may settle in the
* firing state. Every seed reloads the deck, because the mismatch draws are made while it
* is parsed. A seed that never fires is recorded as 1 V and counted in failed.
if $runs gt 0
  echo "offset over $runs mismatch seeds"
  alterparam mc_mm_switch=1
  alterparam ramp_only=1
  setplot const
  let runs = $runs
  let offsets = vector(runs)
  let seed = 1
  while seed le runs
    setseed $&seed
    mc_source
    tran 10n 45u 0 20n
    let vd = v(inp) - v(inn)
    let trip = 1
    meas tran trip find vd when v(out)=$vmid rise=1
    set last = $curplot
    setplot const
    let offsets[seed-1] = {$last}.trip
    let seed = seed + 1
  end
  let failed = mean(offsets gt 0.1) * runs
  let offset_mean = mean(offsets)
  let offset_sigma = sqrt(mean((offsets - offset_mean)^2) * runs / (runs - 1))
  let offset_min = vecmin(offsets)
  let offset_max = vecmax(offsets)
  print offsets
  print failed offset_mean offset_sigma offset_min offset_max
end
.endc
.end
