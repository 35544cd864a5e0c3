* servo_hold testbench: G's resting level with the servo's output at each rail
*-------------------------------------------------------------------------------
* servo_hold.sp  how far the servo can move G about its balance
*-------------------------------------------------------------------------------
* The pixel in its integrate state with the biasgen at the 1 uA reference. The
* pixel is the device under test; the supplies, the reference and the forcing
* sources are testbench elements.
*
* G's balance is the level at which M1 sinks exactly MB's current, with D held
* at V_rst through SA: G is swept by VG and the balance is where the current of
* the source that holds INT crosses zero. Then HOLD is held 0.1 V above and
* below V_rst, which drives the error stage's output SO to VDD and to VSS, and G
* is swept again: G rests where VG carries no current, that is where the
* pseudo-resistor chain's current meets M1's gate current (the kit's models
* tunnel through the thin oxide).
* The servo can hold G only while the balance lies between the two resting
* levels; reach_mv is the lesser distance from the balance to either.
* Last, with G at its balance, HOLD is swept about V_rst: hold_mv is the held
* output's offset from V_rst at which the chain carries M1's gate current.
*
* The currents at G are 1e-14 A to 1e-12 A, so gmin is 1e-18 S: the default of
* 1e-12 S would carry more than the chain. The chain's inner nodes then need
* more Newton steps than the default limits allow at the slow cold corner, so
* itl1 and itl2 are 1000 (abstol stays at its default; under 1e-18 A they do not
* converge). A point that still falls back to a transient operating point fails
* the run in the post step, benches/op_converged.sh.

*---- options ------------------------------------------------------------------
.option gmin=1e-18 itl1=1000 itl2=1000

*---- supplies and reference ---------------------------------------------------
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd vbn 1u
VS1 s1 0 0

*---- biasgen and pixel --------------------------------------------------------
XB vbn vb vbp vbf vcas vrst col php vdd vss biasgen
XDUT g s1 d1 d int hold out col pha phan phb phbn phr phrn phs phsn en seln vrst vcas vbf vbp vb vdd vss pixel

*---- integrate state: SA on, SB, SR, SS and SM off, the line held low ---------
VPHA pha 0 {vdd}
VPHAN phan 0 0
VPHB phb 0 0
VPHBN phbn 0 {vdd}
VPHR phr 0 0
VPHRN phrn 0 {vdd}
VPHS phs 0 0
VPHSN phsn 0 {vdd}
VEN en 0 0
VSELN seln 0 {vdd}
VPHP php 0 {vdd}

*---- forcing: INT at V_rst, HOLD at V_rst + hofs, G at VG ----------------------
EINT int 0 vrst 0 1
VHOFS hofs 0 0
EHOLD hold hofs vrst 0 1
VG g 0 0.1

*---- run ----------------------------------------------------------------------
.control
set num_threads=1
* balance: the current that holds INT crosses zero; every sweep of G runs
* down from where M1 is well on, so that D1 starts defined
dc VG 0.5 0.02 -0.001
meas dc g_bal when i(eint)=0
set gb = "$&g_bal"
* SO at VDD, then at VSS: G rests where VG carries no current
alter VHOFS dc=0.1
dc VG 0.5 0.02 -0.001
meas dc g_hi when i(vg)=0
set gh = "$&g_hi"
alter VHOFS dc=-0.1
dc VG 0.5 0.02 -0.001
meas dc g_lo when i(vg)=0
set gl = "$&g_lo"
* G at its balance: the held output's offset from V_rst at which the servo
* holds it there
alter VG dc=$gb
dc VHOFS -0.1 0.1 0.0005
meas dc hold when i(vg)=0
let bal_mv = 1000*$gb
let hi_mv = 1000*$gh
let lo_mv = 1000*$gl
let up_mv = hi_mv - bal_mv
let down_mv = bal_mv - lo_mv
let reach = up_mv
if down_mv < up_mv
  let reach = down_mv
end
let hold_mv = 1000*hold
echo "g_bal_mv = $&bal_mv"
echo "g_hi_mv = $&hi_mv"
echo "g_lo_mv = $&lo_mv"
echo "reach_up_mv = $&up_mv"
echo "reach_down_mv = $&down_mv"
echo "reach_mv = $&reach"
echo "hold_mv = $&hold_mv"
.endc

.end
