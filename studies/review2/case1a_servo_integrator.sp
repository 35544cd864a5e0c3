* integrator servo with an integrating error stage
*-------------------------------------------------------------------------------
* case1a_servo_integrator.sp  servo with two slow poles
*-------------------------------------------------------------------------------

*---- loop parameters ----------------------------------------------------------
.param rps=1e11 rs=20k gint=54 td=4u

*---- servo loop and broken-loop twin ------------------------------------------
.subckt servo_int in out ts r params: ce=2000p cg=1p ti=0.4m
* electrode and G node
RS  in e {rs}
CE  e g {ce}
CG  g 0 {cg}
RPS g s {rps}
EG  out 0 g 0 {gint}
* ideal inverting integrator
* A 1 S transconductance drives CS, so the value of CS in farads is Ti in
* seconds. RL only gives node s a DC path.
GI  s 0 out 0 1
CS  s 0 {ti}
RL  s 0 1e15
* broken loop
* The loop is driven at ts (the servo output) and returns at r. The phase
* margin is the phase of V(r)/V(ts) where its magnitude is 1. The matched 50 ohm
* line adds the frame delay td and halves the signal, which EG2 makes up.
RS2 eb 0 {rs}
CE2 eb g2 {ce}
CG2 g2 0 {cg}
RP2 ts g2 {rps}
EG2 o2 0 g2 0 {2*gint}
RD1 o2 d1 50
TD1 d1 0 d2 0 z0=50 td={td}
RD2 d2 0 50
GI2 r 0 d2 0 1
CS2 r 0 {ti}
RL2 r 0 1e15
.ends

*---- sources and variants -----------------------------------------------------
VIN in 0 dc 0 ac 1
VT  ts 0 dc 0 ac 1
* rev is 1 pF at G, elec is the electrode plus C_G
* sc is Ti = 0.4 ms, gm is Ti = 19.4 us
Xrev_sc  in out_rev_sc  ts r_rev_sc  servo_int ce=1p    cg=0  ti=0.4m
Xrev_gm  in out_rev_gm  ts r_rev_gm  servo_int ce=1p    cg=0  ti=19.4u
Xelec_sc in out_elec_sc ts r_elec_sc servo_int ce=2000p cg=1p ti=0.4m
Xelec_gm in out_elec_gm ts r_elec_gm servo_int ce=2000p cg=1p ti=19.4u

*---- analysis -----------------------------------------------------------------
.options reltol=1e-6 abstol=1e-18
.control
set num_threads=1
* band edge and phase margin
ac dec 2000 1e-4 1e5
foreach var rev_sc rev_gm elec_sc elec_gm
  * equations from the denominator
  let ct = @c.x{$var}.ce[capacitance] + @c.x{$var}.cg[capacitance]
  let rct = @r.x{$var}.rps[resistance] * ct
  let tiv = @c.x{$var}.cs[capacitance]
  let f0 = sqrt(54 / (rct * tiv)) / (2 * pi)
  let zeta = 0.5 * sqrt(tiv / (54 * rct))
  let flow_eq = f0 * sqrt(sqrt((1 - 2*zeta^2)^2 + 1) - (1 - 2*zeta^2))
  let taue = @r.x{$var}.rs[resistance] * @c.x{$var}.ce[capacitance]
  let zeta_rs = zeta + pi * f0 * taue
  let pk_eq = -20 * log10(2 * zeta_rs * sqrt(1 - zeta_rs^2))
  let ti_1hz = 54 / (rct * (2 * pi)^2)
  let ti_damp = 108 * rct
  echo "servo_int_{$var}.rct_s = $&rct"
  echo "servo_int_{$var}.ti_s = $&tiv"
  echo "servo_int_{$var}.f0_hz = $&f0"
  echo "servo_int_{$var}.zeta = $&zeta"
  echo "servo_int_{$var}.zeta_rs = $&zeta_rs"
  echo "servo_int_{$var}.ti_f0_1hz_s = $&ti_1hz"
  echo "servo_int_{$var}.ti_zeta0707_s = $&ti_damp"
  echo "servo_int_{$var}.f_low_eq_hz = $&flow_eq"
  echo "servo_int_{$var}.peak_eq_db = $&pk_eq"
  * edge against the 100 kHz gain
  let gdb = vdb(out_{$var})
  let ref = gdb[length(gdb) - 1]
  let lev = ref - 10 * log10(2)
  meas ac flow when vdb(out_{$var})=lev rise=1
  * crossing and phase margin
  meas ac fc when vdb(r_{$var})=0 fall=1
  meas ac pmr find vp(r_{$var}) when vdb(r_{$var})=0 fall=1
  let pm = pmr * 180 / pi
  let wc = 2 * pi * fc
  let pm_eq = (1 / (wc * rct) + wc * taue - wc * 4e-6) * 180 / pi
  echo "servo_int_{$var}.f_low_hz = $&flow"
  echo "servo_int_{$var}.f_cross_hz = $&fc"
  echo "servo_int_{$var}.pm_td4us_deg = $&pm"
  echo "servo_int_{$var}.pm_td4us_eq_deg = $&pm_eq"
  echo "servo_int_{$var}.gain_100k_db = $&ref"
end
* peaking around each f0
* The peak is only 2*zeta*f0 wide, which needs a narrow linear sweep.
foreach var rev_sc rev_gm elec_sc elec_gm
  setplot ac1
  let ct = @c.x{$var}.ce[capacitance] + @c.x{$var}.cg[capacitance]
  let rct = @r.x{$var}.rps[resistance] * ct
  let tiv = @c.x{$var}.cs[capacitance]
  let f0 = sqrt(54 / (rct * tiv)) / (2 * pi)
  let gdb = vdb(out_{$var})
  let ref = gdb[length(gdb) - 1]
  let fa = f0 * 0.995
  let fb = f0 * 1.005
  ac lin 40001 $&fa $&fb
  meas ac pk max vdb(out_{$var})
  let peak = pk - ac1.ref
  let zeta_pk = 1 / (2 * 10^(peak / 20))
  echo "servo_int_{$var}.peak_db = $&peak"
  echo "servo_int_{$var}.zeta_from_peak = $&zeta_pk"
  destroy
end
.endc
.end
