* case2_settle_endofslot.sp -- second review, case 2: the settle bench's v_final.
*
* What it shows: a 1 V step into a single RC (the held output into the 1 pF
* line, tau = R*C) with the 0.1% settling time taken two ways:
*   eos  -- v_final = v(1 us), the last value of the 1 us slot, searched in the
*           slot only (the method the case says can never fail);
*   true -- v_final = v(12 us), a companion run with the switch kept closed
*           >= 10 us, searched over the whole run.
* Settling time = the last time |v - v_final| crosses 0.001*|v_final - v(0)|,
* i.e. the time after which the waveform stays within the band.
* Variants: tau300n (the case's example, R = 300 kohm, C = 1 pF) and tau2u
* (R = 2 Mohm: a pixel far too slow for row 5; its v_final is read at 29 us).
* Printed with the equations: true t = -tau*ln(0.001);
* eos t = -tau*ln(e^(-T/tau) + 0.001*(1 - e^(-T/tau))), T = 1 us; and the
* error at 1 us against the true final value, in % of the step, and whether
* the slot ends inside the 0.1% band by each method (1 = yes).
* Ideal elements only: a study deck, not a signed-off cell.
* Run: ngspice -b case2_settle_endofslot.sp

VS  in 0 dc 1
R_tau300n in out_tau300n 300k
C_tau300n out_tau300n 0 1p
R_tau2u   in out_tau2u 2meg
C_tau2u   out_tau2u 0 1p
.ic v(out_tau300n)=0 v(out_tau2u)=0

.options reltol=1e-7 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
tran 1n 30u 0 1n uic
let tslot = 1e-6
foreach var tau300n tau2u
  let tau = @r_{$var}[resistance] * @c_{$var}[capacitance]
  let tend = 12e-6
  if tau > 1e-6
    let tend = 29e-6
  end
  let vv = v(out_{$var})
  let v0 = vv[0]
  meas tran vf_eos find v(out_{$var}) at=1e-6
  meas tran vf_true find v(out_{$var}) at=$&tend
  let tol_eos = 0.001 * abs(vf_eos - v0)
  let tol_true = 0.001 * abs(vf_true - v0)
  let err_eos = abs(v(out_{$var}) - vf_eos)
  let err_true = abs(v(out_{$var}) - vf_true)
  meas tran t_eos when err_eos=$&tol_eos cross=last from=0 to=1e-6
  meas tran t_true when err_true=$&tol_true cross=last from=0 to=$&tend
  let t_eos_ns = t_eos * 1e9
  let t_true_ns = t_true * 1e9
  let t_true_eq = -tau * ln(0.001) * 1e9
  let a = exp(-tslot / tau)
  let t_eos_eq = -tau * ln(a + 0.001 * (1 - a)) * 1e9
  let e1_pct = 100 * abs(vf_true - vf_eos) / abs(vf_true - v0)
  let e1_eq_pct = 100 * a
  let tau_ns = tau * 1e9
  * 1 if the slot ends inside the band: always 1 for eos (its error at 1 us is 0)
  let inb_eos = abs(vf_eos - vf_eos) lt tol_eos
  let inb_true = abs(vf_eos - vf_true) lt tol_true
  echo "settle_{$var}.tau_ns = $&tau_ns"
  echo "settle_{$var}.t_settle_eos_ns = $&t_eos_ns"
  echo "settle_{$var}.t_settle_eos_eq_ns = $&t_eos_eq"
  echo "settle_{$var}.t_settle_true_ns = $&t_true_ns"
  echo "settle_{$var}.t_settle_true_eq_ns = $&t_true_eq"
  echo "settle_{$var}.err_at_slot_end_pct = $&e1_pct"
  echo "settle_{$var}.err_at_slot_end_eq_pct = $&e1_eq_pct"
  echo "settle_{$var}.in_band_at_slot_end_eos = $&inb_eos"
  echo "settle_{$var}.in_band_at_slot_end_true = $&inb_true"
end
.endc
.end
