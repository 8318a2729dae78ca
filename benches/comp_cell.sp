comp_cell: the comparator alone deciding +-1 mV after +-1 V, at the top bench's step (signoff/comp.toml)
* sky130A. signoff/comp.toml runs it on the extracted layout of comp (layout/comp.py, capacitance only). The
* fixture's parts as in benches/comp_fixture.inc, shortened to six decisions, with phc from a source shaped like
* clkgen's (below). Inputs: a Thevenin source of 100 kOhm with 1 pF at each input (OTA2 with its load, about
* 1.6 MHz), common mode 0.9 V. Loads dp, dn: 10 fF each.
* Decisions k = 0..5 at the phc rise (1 us + 4k us); vd = [-1 V, +1 mV, -1 mV, +1 V, -1 mV,
* +1 mV], applied through the phase 2 before its decision; k = 0 only sets the latch. Each +-1 mV decision
* follows one of the other sign, two of them right after a +-1 V one (memory and hysteresis).
* Step: .tran 100n, reltol 1e-4 and the step guard of benches/comp_guard.inc, as the top bench runs the
* comparator (circuits/comp.spice says why). Only the cell's ports are probed.
* Figures: errors (wrong or not full-swing decisions k = 1..5, four of them at +-1 mV and one at +1 V, read
* mid phase 2 when the DACs use them), decide_ns (worst phc rise to the later of dp and dn at vdd/2; an output
* that does not move within -30..+100 ns fails its measure and voids the run), ivddd_na (the comparator's vddd
* current over five whole cycles, a decision flipping every cycle). About 6 s a corner.
* Gave (signoff run signoff/comp.toml, extracted layout/comp.py, capacitance only): errors 0 / 0 / 0, decide
* 5.94 / 8.95 / 4.98 ns, 36.6 / 32.3 / 42.1 nA at tt / ss_cold / ff_hot (tail 0.42/1.25; with the earlier
* 0.42/2 tail and drawing: 7.79 / 11.13 / 6.59 ns, 39.7 / 35.0 / 45.7 nA). The drawn cell's vddd current is
* twice the schematic's on its wiring capacitance (doc/design-notes.md).
.tran 100n 24.5u
.options reltol=1e-4 klu

vdd vddd 0 {vdd}
* phc as clkgen gives it in benches/comp_tb.sp at tt (schematic: 50 % 19 ns after the clock's rise, 0.5 ns 10-90 %
* rise, falling as phase 2 starts about 70 ns after the clock's fall); a source, so that the row holds the
* comparator alone (and i(vdd) is its current)
vphc phc 0 pulse(0 {vdd} 1.0185u 0.6n 0.6n 2.05u 4u)

vsp sp 0 pwl(0u 0.4000 3.5u 0.4000 3.51u 0.9005 7.5u 0.9005 7.51u 0.8995 11.5u 0.8995 11.51u 1.4000 15.5u 1.4000
+ 15.51u 0.8995 19.5u 0.8995 19.51u 0.9005)
vsn sn 0 pwl(0u 1.4000 3.5u 1.4000 3.51u 0.8995 7.5u 0.8995 7.51u 0.9005 11.5u 0.9005 11.51u 0.4000 15.5u 0.4000
+ 15.51u 0.9005 19.5u 0.9005 19.51u 0.8995)
rsp sp inp 100k
rsn sn inn 100k
csp inp 0 1p
csn inn 0 1p
xdut inp inn phc dp dn vddd 0 comp
* loads: the 10 fF of the fixture's 2.2 x 2.2 um MIM each, as plain capacitors (no kit device outside the cell)
cp dp 0 10f
cn dn 0 10f

.include benches/comp_guard.inc
xguard phc 0 comp_step_guard

.save v(vddd) v(phc) v(dp) v(dn) i(vdd)

.control
set noaskquit
run
let vs = v(vddd)[1]
let vm = vs/2
compose vd values (-1) (0.001) (-0.001) (1) (-0.001) (0.001)
let nerr = 0
let nfail = 0
let dmax = 0
let k = 1
while k < 6
  let t0 = 1e-6 + 4e-6*k
  let tp = -1
  meas tran tp when v(phc)=$&vm rise=1 from=$&t0
  if tp < 0
    let nfail = nfail + 1
    let tp = t0
  end
  let tf = tp - 30e-9
  let tw = tp + 100e-9
  let tdp = -1
  let tdn = -1
  if vd[k] > 0
    meas tran tdp when v(dp)=$&vm rise=1 from=$&tf to=$&tw
    meas tran tdn when v(dn)=$&vm fall=1 from=$&tf to=$&tw
  else
    meas tran tdp when v(dp)=$&vm fall=1 from=$&tf to=$&tw
    meas tran tdn when v(dn)=$&vm rise=1 from=$&tf to=$&tw
  end
  if tdp < 0
    let nfail = nfail + 1
    let tdp = tw
  end
  if tdn < 0
    let nfail = nfail + 1
    let tdn = tw
  end
  let dd = tdp - tp
  if tdn - tp > dd
    let dd = tdn - tp
  end
  if dd > dmax
    let dmax = dd
  end
  let ts = t0 + 3e-6
  meas tran sdp find v(dp) at=$&ts
  meas tran sdn find v(dn) at=$&ts
  if vd[k] > 0
    if sdp < 0.9*vs
      let nerr = nerr + 1
    end
    if sdn > 0.1*vs
      let nerr = nerr + 1
    end
  else
    if sdp > 0.1*vs
      let nerr = nerr + 1
    end
    if sdn < 0.9*vs
      let nerr = nerr + 1
    end
  end
  let k = k + 1
end
meas tran iavg avg i(vdd) from=2u to=22u
if nfail > 0
  echo "comp_cell: $&nfail measures found nothing: the run is void"
  let comp_cell_void = no_such_vector_the_run_is_void
end
let dns = dmax*1e9
let ina = -iavg*1e9
echo "errors = $&nerr"
echo "decide_ns = $&dns"
echo "ivddd_na = $&ina"
.endc
.end
