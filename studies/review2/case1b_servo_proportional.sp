* G servo with a proportional error stage
*-------------------------------------------------------------------------------
* case1b_servo_proportional.sp  servo with one slow pole
*-------------------------------------------------------------------------------

*---- loop parameters ----------------------------------------------------------
.param rps=1e11 rs=20k gint=54 td=4u vos=5m
.param twopi = 6.283185307179586
* gain that puts the elec edge at 1 Hz
.param apmax_elec = {(twopi*rps*2001p - 1)/gint}

*---- servo loop and broken-loop twin ------------------------------------------
.subckt servo_p in out ts r params: ce=2000p cg=1p ap=10
* electrode and G node
RS  in e {rs}
CE  e g {ce}
CG  g 0 {cg}
RPS g s {rps}
* input-referred offset at G
VOS gx g dc {vos}
EG  out 0 gx 0 {gint}
* proportional error stage
* V_rst is 0 in this small-signal model.
EP  s 0 out 0 {-ap}
* broken loop
* The loop is driven at ts and returns at r. The phase margin is the phase of
* V(r)/V(ts) where its magnitude is 1. The matched 50 ohm line adds the frame
* delay td and halves the signal, which EG2 makes up.
RS2 eb 0 {rs}
CE2 eb g2 {ce}
CG2 g2 0 {cg}
RP2 ts g2 {rps}
EG2 o2 0 g2 0 {2*gint}
RD1 o2 d1 50
TD1 d1 0 d2 0 z0=50 td={td}
RD2 d2 0 50
EP2 r 0 d2 0 {-ap}
.ends

*---- sources and variants -----------------------------------------------------
VIN in 0 dc 0 ac 1
VT  ts 0 dc 0 ac 1
* rev is 1 pF at G, elec is the electrode plus C_G
* apmax puts the edge at 1 Hz
Xrev_ap0    in out_rev_ap0    ts r_rev_ap0    servo_p ce=1p    cg=0  ap=0
Xrev_ap10   in out_rev_ap10   ts r_rev_ap10   servo_p ce=1p    cg=0  ap=10
Xelec_ap10  in out_elec_ap10  ts r_elec_ap10  servo_p ce=2000p cg=1p ap=10
Xelec_apmax in out_elec_apmax ts r_elec_apmax servo_p ce=2000p cg=1p ap={apmax_elec}

*---- analysis -----------------------------------------------------------------
.options reltol=1e-6 abstol=1e-18
.control
set num_threads=1
* DC residue of the offset
op
foreach var rev_ap0 rev_ap10 elec_ap10 elec_apmax
  let ap = abs(@e.x{$var}.ep[gain])
  let lg = 54 * ap
  let vos = 5e-3
  let res_out = v(out_{$var}) * 1e3
  let res_g = v(out_{$var}) / 54 * 1e6
  let res_out_eq = 54 * vos / (1 + lg) * 1e3
  let res_g_eq = vos / (1 + lg) * 1e6
  echo "servo_p_{$var}.ap = $&ap"
  echo "servo_p_{$var}.loop_gain = $&lg"
  echo "servo_p_{$var}.err_out_mv = $&res_out"
  echo "servo_p_{$var}.err_out_eq_mv = $&res_out_eq"
  echo "servo_p_{$var}.err_g_uv = $&res_g"
  echo "servo_p_{$var}.err_g_eq_uv = $&res_g_eq"
end
* band edge against its equation
ac dec 2000 1e-5 1e5
foreach var rev_ap0 rev_ap10 elec_ap10 elec_apmax
  let ap = abs(@e.x{$var}.ep[gain])
  let ct = @c.x{$var}.ce[capacitance] + @c.x{$var}.cg[capacitance]
  let rct = @r.x{$var}.rps[resistance] * ct
  let flow_eq = (1 + 54 * ap) / (2 * pi * rct)
  let ap_max = (2 * pi * rct * 1 - 1) / 54
  let rct_min = (1 + 54 * ap) / (2 * pi * 1)
  let gdb = vdb(out_{$var})
  let ref = gdb[length(gdb) - 1]
  let lev = ref - 10 * log10(2)
  meas ac flow when vdb(out_{$var})=lev rise=1
  echo "servo_p_{$var}.rct_s = $&rct"
  echo "servo_p_{$var}.f_low_hz = $&flow"
  echo "servo_p_{$var}.f_low_eq_hz = $&flow_eq"
  echo "servo_p_{$var}.ap_max_1hz = $&ap_max"
  echo "servo_p_{$var}.rct_min_1hz_s = $&rct_min"
end
* crossing and phase margin
foreach var elec_ap10 elec_apmax
  meas ac fc when vdb(r_{$var})=0 fall=1
  meas ac pmr find vp(r_{$var}) when vdb(r_{$var})=0 fall=1
  let pm = pmr * 180 / pi
  echo "servo_p_{$var}.f_cross_hz = $&fc"
  echo "servo_p_{$var}.pm_td4us_deg = $&pm"
end
.endc
.end
