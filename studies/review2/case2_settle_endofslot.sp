* settle bench v_final taken two ways
*-------------------------------------------------------------------------------
* case2_settle_endofslot.sp  settling against an end-of-slot v_final
*-------------------------------------------------------------------------------

*---- held output into the line ------------------------------------------------
* tau300n is the case example, tau2u a pixel too slow for row 5
VS  in 0 dc 1
R_tau300n in out_tau300n 300k
C_tau300n out_tau300n 0 1p
R_tau2u   in out_tau2u 2meg
C_tau2u   out_tau2u 0 1p
.ic v(out_tau300n)=0 v(out_tau2u)=0

*---- analysis -----------------------------------------------------------------
.options reltol=1e-7 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
tran 1n 30u 0 1n uic
let tslot = 1e-6
foreach var tau300n tau2u
  * companion run length
  * The tau2u output is still outside the 0.1% band at 12 us, so its v_final
  * is read at 29 us instead.
  let tau = @r_{$var}[resistance] * @c_{$var}[capacitance]
  let tend = 12e-6
  if tau > 1e-6
    let tend = 29e-6
  end
  * end-of-slot and true v_final
  let vv = v(out_{$var})
  let v0 = vv[0]
  meas tran vf_eos find v(out_{$var}) at=1e-6
  meas tran vf_true find v(out_{$var}) at=$&tend
  * last exit from the 0.1% band
  let tol_eos = 0.001 * abs(vf_eos - v0)
  let tol_true = 0.001 * abs(vf_true - v0)
  let err_eos = abs(v(out_{$var}) - vf_eos)
  let err_true = abs(v(out_{$var}) - vf_true)
  meas tran t_eos when err_eos=$&tol_eos cross=last from=0 to=1e-6
  meas tran t_true when err_true=$&tol_true cross=last from=0 to=$&tend
  let t_eos_ns = t_eos * 1e9
  let t_true_ns = t_true * 1e9
  * equations
  let t_true_eq = -tau * ln(0.001) * 1e9
  let a = exp(-tslot / tau)
  let t_eos_eq = -tau * ln(a + 0.001 * (1 - a)) * 1e9
  let e1_pct = 100 * abs(vf_true - vf_eos) / abs(vf_true - v0)
  let e1_eq_pct = 100 * a
  let tau_ns = tau * 1e9
  * slot end inside the band
  * The end-of-slot flag is always 1, because its error at 1 us is zero.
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
