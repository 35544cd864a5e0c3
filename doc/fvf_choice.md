# ibapixelsizer: FVF choice

## 1. Circuits
The sample-and-hold drives the shared 1 pF column line through a flipped voltage
follower (FVF). Two forms were compared at the six judged corners (tt, ff and ss
at 27 C and 45 C). The PMOS FVF is the one the sizer draws in the sampler cell.
The NMOS FVF is its mirror image and is the rival.

The devices and their nets are listed below. The NMOS follower is studied with
its bulk at VSS and with its bulk tied to OUT, which requires an isolated p-well.

| device | PMOS FVF | NMOS FVF |
|--------|----------|----------|
| MF, follower | PMOS, gate HOLD, source OUT, drain X, n-well at OUT | NMOS, gate HOLD, source OUT, drain X, bulk at VSS or at OUT |
| MS, shunt | PMOS from VDD to OUT, gate X | NMOS from OUT to VSS, gate X |
| MK, bias at X | NMOS sink, a mirror of the VBF diode | PMOS source, a mirror of a PMOS diode |
| MG, enable | NMOS in series with MK, gate EN | PMOS in series with MK, gate low while enabled |
| line precharge | to VSS, MS pulls OUT up | to VDD, MS pulls OUT down |

SG13G2 has no deep n-well. The p-well of an NMOS is isolated from the substrate
by the buried layer nBuLay under an NWell ring, which the kit draws with its
isolbox PCell. The PCell draws nBuLay, the NWell ring (1.05 µm wide by default),
an n+ Activ ring with the pin I, the diode recognition layer and a text label.

## 2. Sizing
The rival is sized by `ibapixelsizer fvf-study` in the same way as the PMOS FVF.
The follower and the shunt take the sampler's gm/ID and L keys
(sampler.gm_id_follower_per_v, sampler.follower_l_um, sampler.gm_id_shunt_per_v,
sampler.shunt_l_um) in the NMOS narrow table. The source at X is searched over
its L (1 µm and above) and its current in biasgen units of 0.1 µA. The least
current is kept that meets the settling criterion of rows 4 and 5 with the least
reference current at every judged corner, for both bulk connections. Among the
L values the least footprint wins.

The follower is drawn in 1 µm fingers, whose table holds VSB points at 0, 0.3
and 0.6 V. The body slope gmb/gm is read as the slope of VGS over VSB at fixed
current density on the segment that holds the operating VSB. The greatest VSB
of the follower is 0.356 V, at the hi edge of ss_27, so no look-up clamps. The
5 µm table stops at VSB 0.3 V and would have clamped at the hi edges of ss_27
and ss_45.

The sized devices are listed below (run R1 of section 9). They are the PMOS
FVF as it was sized when this study was run, at 1 µA. The pixel now draws the
PMOS FVF at 0.53 µA nominal with its sink in four fingers at L = 2 µm (`make
size`), because the sizer's settling prediction and headroom window changed
("ibapixelsizer: pixel sizer", section 2). The study was not
run again. The choice does not rest on the PMOS FVF's current, because the
NMOS FVF fails the gain criterion at every corner (section 8).

| device | PMOS FVF | NMOS FVF |
|--------|----------|----------|
| MF | W 2 µm, L 0.5 µm, 2 fingers | W 1 µm, L 0.5 µm, 1 finger |
| MS | W 1 µm, L 0.13 µm, 1 finger | W 1 µm, L 0.13 µm, 1 finger |
| MG | W 1 µm, L 0.13 µm, 1 finger | W 1 µm, L 0.13 µm, 1 finger |
| MK | W 10 µm, L 1 µm, 10 fingers | W 4 µm, L 1 µm, 4 fingers |
| current, nominal | 1 µA (1.369 to 1.511 µA over the corners) | 0.4 µA (0.4062 to 0.4091 µA) |

The ngspice decks of both FVFs are written by the same run into studies/fvf with
these sizes. Each deck includes a corner file that holds the section of
cornerMOSlv.lib, the temperature and the mid-range HOLD level. The NMOS deck
holds the follower with its bulk at VSS and a second copy with its bulk at OUT
and the kit's isolbox subcircuit at OUT.

## 3. Gain error from body effect
The gain is the slope of OUT over HOLD at the mid-range HOLD level of each case.
In ngspice it is the slope of the DC transfer, swept in 2 mV steps. The gain
error (1 minus the gain) at each corner is given below (run R1).

| corner | PMOS sizer | PMOS ngspice | NMOS bulk VSS sizer | NMOS bulk VSS ngspice | NMOS bulk OUT sizer | NMOS bulk OUT ngspice | gmb/gm, bulk VSS |
|--------|-----------:|-------------:|---------------:|-----------------:|---------------:|-----------------:|------:|
| tt_27 | 0.01757 | 0.01703 | 0.162 | 0.1583 | 0.0576 | 0.0538 | 0.1287 |
| tt_45 | 0.01809 | 0.01748 | 0.1669 | 0.1625 | 0.06158 | 0.0564 | 0.1311 |
| ff_27 | 0.02128 | 0.02 | 0.1642 | 0.1598 | 0.06042 | 0.05399 | 0.1291 |
| ff_45 | 0.02213 | 0.02099 | 0.1698 | 0.1645 | 0.06529 | 0.05689 | 0.1316 |
| ss_27 | 0.01492 | 0.01498 | 0.1583 | 0.1553 | 0.05401 | 0.05266 | 0.1271 |
| ss_45 | 0.01516 | 0.01517 | 0.1625 | 0.1591 | 0.0572 | 0.05511 | 0.1294 |

With its bulk at VSS the NMOS follower loses about 0.16 of its gain, of which
about 0.1 is the body effect and the rest its drain conductance. Tied to OUT it
still loses about 0.06, because the NMOS at L = 0.5 µm has about a third of the
gm/gds of the PMOS at the same gm/ID.

## 4. Linear range
The linear range is the span of HOLD over which the gain is at least 0.95. The
sizer gives two edges, kT/q past the follower's saturation and 2 kT/q of drain
voltage left to the shunt (lo and hi for the PMOS, hi and lo for the NMOS). In
ngspice the range is the widest span of the DC transfer where the gain holds.
The ranges are given below with V_rst, which the held output must stay near
(run R1, V_rst from run R2).

| corner | PMOS sizer (V) | PMOS ngspice (V) | NMOS bulk VSS ngspice | NMOS bulk OUT ngspice (V) | V_rst (V) |
|--------|----------------|------------------|-----------------------|---------------------------|-----------|
| tt_27 | 0.4666 to 0.7194 | 0.4606 to 0.7375 | none | none | 0.6412 |
| tt_45 | 0.4958 to 0.7254 | 0.4869 to 0.745 | none | none | 0.643 |
| ff_27 | 0.5861 to 0.7695 | 0.5742 to 0.7856 | none | none | 0.6914 |
| ff_45 | 0.6161 to 0.7757 | 0.6013 to 0.7932 | none | none | 0.6936 |
| ss_27 | 0.3462 to 0.6733 | 0.3462 to 0.6925 | none | 0.3794 to 0.4716 | 0.5958 |
| ss_45 | 0.3744 to 0.679 | 0.3716 to 0.6999 | none | none | 0.5972 |

The sizer predicts a mid-range gain below 0.95 for both NMOS cases at every
judged corner, and ngspice agrees except for a 92 mV span at ss_27 with the bulk
at OUT. The NMOS saturation edges are compared below with the span of ngspice
where the gain stays within 0.95 of its mid-range value (run R1).

| corner | bulk VSS sizer (V) | bulk VSS ngspice (V) | bulk OUT sizer (V) | bulk OUT ngspice (V) |
|--------|--------------------|----------------------|--------------------|----------------------|
| tt_27 | 0.3281 to 0.5668 | 0.2871 to 0.6276 | 0.3215 to 0.5332 | 0.285 to 0.5831 |
| tt_45 | 0.3169 to 0.527 | 0.2743 to 0.5936 | 0.3098 to 0.4958 | 0.2721 to 0.5503 |
| ff_27 | 0.2754 to 0.445 | 0.2386 to 0.5116 | 0.2688 to 0.4193 | 0.2366 to 0.4741 |
| ff_45 | 0.2643 to 0.4049 | 0.2259 to 0.4776 | 0.2572 to 0.3817 | 0.2238 to 0.4415 |
| ss_27 | 0.3838 to 0.6965 | 0.3378 to 0.7531 | 0.3773 to 0.6553 | 0.3357 to 0.7014 |
| ss_45 | 0.3728 to 0.6585 | 0.3248 to 0.7199 | 0.3658 to 0.619 | 0.3227 to 0.6693 |

Note that the sizer's edges of the PMOS FVF lie inside ngspice's at every
corner, by 0 mV to 15 mV at lo and 16 mV to 21 mV at hi. The NMOS shunt edge
lies 37 mV to 48 mV inside ngspice's span. The NMOS range moves with the NMOS threshold while
V_rst follows a PMOS diode. At tt and ff its upper edge lies below V_rst.

## 5. Settling into 1 pF
The time constant tau into the 1 pF line is predicted at the nominal reference
current and measured in ngspice from a 5 mV step on HOLD at the mid-range level
(rising for the PMOS, falling for the NMOS). The figures are given below (run R1).

| corner | PMOS sizer (ns) | PMOS ngspice (ns) | NMOS bulk VSS sizer (ns) | NMOS bulk VSS ngspice (ns) | NMOS bulk OUT sizer (ns) | NMOS bulk OUT ngspice (ns) |
|--------|------:|------:|------:|------:|------:|------:|
| tt_27 | 13.2 | 9.164 | 11.06 | 9.858 | 11.8 | 10.42 |
| tt_45 | 13.29 | 9.728 | 11.25 | 10.55 | 11.99 | 11.2 |
| ff_27 | 12.8 | 9.511 | 11.52 | 10.03 | 12.18 | 10.68 |
| ff_45 | 12.89 | 10.29 | 11.71 | 10.81 | 12.35 | 11.47 |
| ss_27 | 14.04 | 9.468 | 10.69 | 11.42 | 11.52 | 21.85 |
| ss_45 | 14.13 | 9.945 | 10.86 | 11.25 | 11.69 | 21.89 |

All three cases meet the settling criterion with the least reference current at
every judged corner. The NMOS FVF reaches it with 0.4 µA against 1 µA for the
PMOS FVF. The sizer overestimates the PMOS tau by a factor of 1.25 to 1.48. For
the NMOS with its bulk at VSS it reads 0.94 to 1.15 times ngspice. With its bulk
at OUT it reads 1.07 to 1.14 times at tt and ff and 0.53 at ss, where ngspice
gives 21.9 ns at the mid-range HOLD.

## 6. Area
The device footprint counts MF, MS, MG and MK by the sizer's footprint rule. The
biasgen's diode is shared by the column and is left out. The isolbox outline is
the follower's footprint plus 1.64 µm on each side. This is the nBuLay
enclosure of the isolated p-well's Activ (1.24 µm, SG13G2 Layout Rules, section
6.5, rule nmosi.b) and the PCell's nBuLay inset under its ring (0.4 µm). The
areas are given below (run R1).

| follower | devices (µm²) | isolbox outline (µm) | added by the isolbox (µm²) | total (µm²) |
|----------|------:|------:|------:|------:|
| PMOS | 35.3 | none | 0 | 35.3 |
| NMOS, bulk at VSS | 18.18 | none | 0 | 18.18 |
| NMOS, bulk at OUT | 18.18 | 4.98 by 4.88 | 21.58 | 39.76 |

The outline is a lower bound. Beyond it the box keeps 2.2 µm of p-well to an
n-well of another net and 1.0 µm from nBuLay to unrelated n+ Activ (SG13G2
Layout Rules, section 5.3, rules NBL.d and NBL.e). The ring at VDD can serve as
the n-well of MK and MG, which are at VDD. The footprint of the PMOS FVF also
leaves out the 1.8 µm of p-well between the n-well of MF at OUT and the n-well
of MS at VDD (SG13G2 Layout Rules, section 5.1, rule NW.b1).

## 7. Extraction and LVS support of the buried layer
The kit's KLayout LVS deck, its Magic technology file and its ngspice model
library were read for what they see of nBuLay and of an isolated p-well. The
findings are listed below.

| item | KLayout LVS deck | Magic extraction | ngspice models |
|------|------------------|------------------|----------------|
| nBuLay (GDS 32/0) | read as a drawn layer | read as the deep n-well type dnwell | none |
| isolated p-well | nBuLay within the holes of NWell, cut from the substrate net | left out of the substrate where dnwell lies under it, a separate node | none |
| NMOS bulk in it | the p-well polygon, a separate net | the pwell node | set by the netlist |
| isolbox device | recognised from nBuLay, the diode recognition layer, n+ Activ in NWell and the text isolbox, and extracted with terminals for the p-well, nBuLay and the substrate and with its area and perimeter | not extracted | subcircuit isolbox of two junctions (p-well to nBuLay, nBuLay to substrate) |
| junction capacitance | none, the device carries its area and perimeter | not extracted, marked as to be done for nwell, pwell and dnwell | in the isolbox subcircuit |
| p-well resistance | none | 3 kΩ per square, from SG13G2 Layout Rules, section 6.5 | none |

The isolbox model is marked in its library header as an initial model, made for
the reverse direction of its diodes, without the bipolar effect and without
statistics. In the study it settled OUT at -0.98 V (ff_27) and -0.11 V (ss_45)
where the follower is cut off, with HOLD under 0.05 V and 0.165 V. These
levels lie below the linear range and are not counted as gain. Inside the range
the model adds 0.4 % to the tau of the tied follower at ff_27.

## 8. Choice
The PMOS FVF is kept. Its mid-range gain stays at or above 0.979 at the six
judged corners, its linear range holds V_rst at each of them and its n-well needs no
buried layer.

The NMOS FVF with its bulk at VSS fails the gain criterion at all six corners,
because the body effect and the drain conductance take about 0.16 of its gain.
Tying its bulk to OUT removes the body effect, but the gain stays between 0.943
and 0.947 and the isolbox more than doubles the device area, to above that of
the PMOS FVF. The rival's range follows the NMOS threshold and lies below V_rst
at tt and ff. At ff_45 its upper edge of 0.405 V in the sizer lies 29 mV above
the lowest level that M2 allows at INT (0.376 V in the headroom table of run
R2). The held output's swing and the servo's offset take 88 mV there. The rival
would also need the column precharged to VDD in place of VSS. Its advantages
are its current, 0.4 µA against 1 µA while the pixel is read, and half the
device area when its bulk stays at VSS.

## 9. Runs
The numbers above come from the runs listed below, in the project root with
PDK_ROOT set.

| run | command |
|-----|---------|
| R1 | `ibapixelsizer fvf-study --tables data/gmid --pelgrom data/pelgrom.toml --decks studies/fvf --runs build/runs/fvf-study -j 2` |
| R2 | `ibapixelsizer size --tables data/gmid --pelgrom data/pelgrom.toml --out build/sizes.toml` |
| R3 | `cargo test --locked --test fvf_study -- --test-threads=2` |

Run R3 holds the sizer's range edges, gain error and tau at tt_27 within 0.67
to 1.5 of ngspice for both FVFs.
