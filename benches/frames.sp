* frames testbench: the line sample over twelve frames at the servo's resting point
*-------------------------------------------------------------------------------
* frames.sp  the held output's line sample from frame to frame, input constant
*-------------------------------------------------------------------------------
* One pixel with the biasgen at the 1 uA reference, the 1 pF line precharged to
* VSS at the start of every slot, the phases of the timing table (pixel 0 of
* benches/phases.sp) and the electrode model, 2 nF in series with 20 kohm, on G.
* The pixel is the device under test; the supplies, the reference, the line, the
* electrode and the forcing elements are testbench elements.
*
* The servo leaves a pixel with no signal where its pseudo-resistor chain carries
* M1's gate current, with the held output at V_rst + hold_mv (the servo
* testbench's figure, found here again by the same two sweeps). The runs start
* G there, hold the input constant, read twelve frames and judge the spread of
* the line samples over the last six, at the resting point, at 50 uV of input
* either side of it (about 6 mV at HOLD) and at signal.input_peak_uv, 500 uV,
* either side.
*
* 1. DC, the pixel in its integrate state (the phase sources' dc values), INT at
*    V_rst: G's balance is where INT's forcing source carries no current; with G
*    there, hold_mv is HOLD's offset from V_rst at which G's source carries none.
* 2. Two runs of four frames from G at its balance and 100 uV below give the
*    held output's offset against G's start (the mean of frames 3 and 4, read
*    5 ns after SS opens); G's start for hold_mv follows from the two.
* 3. Five runs of twelve frames, from that start (run rest) and with the input
*    50 uV above and below it (runs plus and minus) and 500 uV above and below
*    it (runs peak_plus and peak_minus); each run steps at most 10 ns. The line
*    sample of a frame is V(COL) 5 ns before SM opens at the end of the pixel's
*    slot; each goes to the log as "frames: RUN FRAME LEVEL_MV". The post step, `ibapixelsizer
*    measure-frames`, prints each run's spread of its last six samples and
*    spread_pct, the greatest of them over its mean line level, in percent;
*    0.1% is row 5's band.
*
* The forcing switches are closed in the DC part and in each run's operating
* point and open from 1 ns on, so that G, INT and HOLD then float on the pixel.
* The DC currents at G are 1e-14 A to 1e-12 A, so gmin is 1e-18 S and the
* switches' off resistance 1e18 ohm, as in the servo testbench.

*---- options ------------------------------------------------------------------
.option gmin=1e-18 itl1=1000 itl2=1000

*---- supplies and reference ---------------------------------------------------
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd vbn 1u
VS1 s1 0 0

*---- biasgen, pixel and line --------------------------------------------------
XB vbn vb vbp vbf vcas vrst col php vdd vss biasgen
XDUT g s1 d1 d int hold out col pha0 phan0 phb0 phbn0 phr0 phrn0 phs0 phsn0 en0 seln0 vrst vcas vbf vbp vb vdd vss pixel
CL col 0 1p

*---- phases of the timing table -----------------------------------------------
.include phases.sp

*---- electrode model ----------------------------------------------------------
VEL el 0 0
REL el el2 20k
CEL el2 g 2n

*---- forcing, closed until 1 ns -----------------------------------------------
.model fsw sw vt=0.5 vh=0.1 ron=1 roff=1e18
VREL rel 0 dc 1 PWL(0 1 1n 1 2n 0)
VG gf 0 0.3
SG g gf rel 0 fsw
EINT intf 0 vrst 0 1
SI int intf rel 0 fsw
VHOFS hofs 0 0
EHOLD holdf hofs vrst 0 1
SH hold holdf rel 0 fsw

*---- run ----------------------------------------------------------------------
.control
set num_threads=1
save v(col) v(hold) v(vrst) v(vdd) i(eint) i(vg)

* 1. DC: the integrate state of pixel 0, then the balance and hold_mv
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
alter VPHA0 dc=$vddv
alter VPHAN0 dc=0
alter VPHB0 dc=0
alter VPHBN0 dc=$vddv
alter VPHR0 dc=0
alter VPHRN0 dc=$vddv
alter VPHS0 dc=0
alter VPHSN0 dc=$vddv
alter VEN0 dc=0
alter VSELN0 dc=$vddv
alter VPHP dc=$vddv
dc VG 0.5 0.02 -0.001
meas dc g_bal when i(eint)=0
set gb = "$&g_bal"
alter VG dc=$gb
dc VHOFS -0.1 0.1 0.0005
meas dc hold when i(vg)=0
set hv = "$&hold"
alter VHOFS dc=0
* the phase sources' dc values back to their levels at t = 0, which each run's
* operating point takes
alter VPHA0 dc=0
alter VPHAN0 dc=$vddv
alter VPHP dc=0

* 2. the held output against G's start
tran 10n 16.01u
let hd = v(hold) - v(vrst)
meas tran ha find hd at=12.005u
meas tran hb find hd at=16.005u
let h0v = (ha + hb)/2
set h0 = "$&h0v"
let gc = $gb - 100e-6
set gcal = "$&gc"
alter VG dc=$gcal
tran 10n 16.01u
let hd = v(hold) - v(vrst)
meas tran ha find hd at=12.005u
meas tran hb find hd at=16.005u
let g0v = $gb - 100e-6*(($hv) - ($h0))/((ha + hb)/2 - ($h0))
set g0 = "$&g0v"

* 3. twelve frames from the resting point, and with 50 uV and 500 uV of input
* either side; each frame's line sample goes to the log for the post step
foreach duv 0 50 -50 500 -500
  let gs = $g0 + ($duv)*1e-6
  set run = rest
  if $duv = 50
    set run = plus
  end
  if $duv = -50
    set run = minus
  end
  if $duv = 500
    set run = peak_plus
  end
  if $duv = -500
    set run = peak_minus
  end
  set gsv = "$&gs"
  alter VG dc=$gsv
  tran 10n 48.99u
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12
    let tf = $f*4e-6 + 985e-9
    meas tran vs find v(col) at=$&tf
    let vs_mv = 1000*vs
    echo "frames: $run $f $&vs_mv"
  end
  if $duv = 0
    let hd = v(hold) - v(vrst)
    meas tran ha find hd at=44.005u
    meas tran hb find hd at=48.005u
    let hm = 500*(ha + hb)
    set hold_at = "$&hm"
  end
end

let g_bal_mv = 1000*$gb
let hold_mv = 1000*$hv
let g_rest_uv = 1e6*($g0 - $gb)
echo "g_bal_mv = $&g_bal_mv"
echo "hold_mv = $&hold_mv"
echo "g_rest_uv = $&g_rest_uv"
echo "hold_at_mv = $hold_at"
.endc

.end
