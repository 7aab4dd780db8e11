..  ---------------------------------------------------------------------------
..  benches.rst    benches and sign-off figures of the transconductor
..  ---------------------------------------------------------------------------

Transconductor benches and sign-off figures
===========================================

1. Benches
----------

Every bench is a plain ngspice deck in cells/transconductor/benches. It
takes I_B, the common modes and every size from sizes.spice, drives the
inputs symmetrically about a common mode (INP = Vcm + V/2, INN = Vcm − V/2)
and holds OUT at 1.65 V unless it sweeps OUT. `signoff` runs each deck on
the RC-extracted netlist at tt, ss and ff and at −40, 27 and 85 °C, and a
post script, where there is one, reads the files that the deck wrote. The
benches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 30 20

   * - Bench
     - Stimulus
     - Figures
     - Row
   * - op
     - V = 0 at 2.70 V
     - idd_ua
     - idd
   * - dc
     - V swept to ±1.7·Vx at I_B/4, I_B/2 and I_B (2.50, 2.60 and 2.71 V)
     - gm_uav, gm_half_uav, gm_quarter_uav, window_v, vx_v
     - gm, gm_bias (stretch)
   * - out
     - OUT swept from 0.2 V to 3.3 V at V = 0 and ±0.3 V
     - rout_mohm, vlow_v, vhigh_v
     - rout, out_low, out_high
   * - thd
     - 0.3 V peak sine at 1 kHz about 2.70 V
     - thd_db, hd2_db, hd3_db, fund_ua
     - thd
   * - cm
     - common mode from 0.5 V to VDD in 10 mV steps, V = −5, 0 and +5 mV at each
     - span_v, low_v, high_v, gm_mid_uav
     - cm_span
   * - offset
     - V = −5, 0 and +5 mV at 2.70 V, 40 mismatch samples
     - vos_mv
     - offset
   * - noise
     - V = 0 at 2.70 V, .noise from V over 1 Hz to 10 MHz, 10 points per
       decade
     - vn_nv_rthz, floor_nv_rthz, fc_hz, gain_uav
     - noise (stretch)
   * - cmrr
     - V = 0 at 2.70 V, AC at 1 Hz with 1 V on V and then on the common mode
     - cmrr_db, gdiff_uav, gcm_nav
     - cmrr (stretch)
   * - tune
     - V = −5, 0 and +5 mV at 2.70 V, at I_B/16 and at I_B
     - gm_ratio, gm_low_uav, gm_high_uav
     - tuning (stretch)

The thd bench integrates with gear, because the trapezoidal rule lets the
current of the source that holds OUT ring between time points. The sine
starts from the operating point at V = 0. The first period is discarded and
the next two are kept. `linearize` puts the current on 256 points per period
while the internal step is held to a quarter of that grid. thd_post.py takes
the amplitudes of harmonics 1 to 9 by a discrete Fourier transform over the
two kept periods, which hold a whole number of cycles, so no window is
needed. THD is the root sum of the squares of harmonics 2 to 9 over the
fundamental. A run fails if the two kept periods differ by more than 1e-4 of
the fundamental (they differed by 1e-7 at tt 27 °C), if the fundamental is
less than half the swing, or if the grid is not uniform.

The cm bench takes Gm at each common mode from the points at ±5 mV. span_v
is the longest interval of common mode over which Gm stays within ±5% of its
value at the middle of that interval, and low_v and high_v are its ends. The
ends lie on the 10 mV grid, and the sweep ends at VDD, which is then the
upper end. A sweep that forms no interval of two points fails. The sweep
starts at 0.5 V, where Gm is below 1% of its value, because below it the
quad is off and every point fell back to source stepping (9 minutes for
three conditions against 11 s).

The offset bench gives the V at which the output current is zero, as
−I(0)/Gm with Gm from the points at ±5 mV. The row takes the sigma of 40
samples with the kit's mismatch at each of the nine conditions. `make mc`
runs the same bench with more samples outside CI (`make mc SAMPLES=500
CORNER=ss`).

The noise bench holds OUT through a 0 V source, vsense, and an H element
turns the current in it into a voltage of 1 V per A, which .noise takes as
its output. A plain source on OUT would give the held node no noise, and
.noise then reads exactly zero without a warning (design-review finding R4).
noise_post.py reads the input-referred density and the output density. It
prints vn_nv_rthz at 10 kHz, the white floor as the least density of the
sweep, the 1/f corner as the highest frequency below the floor's at which
the power density has risen to twice the floor (interpolated on log scales
between points), and gain_uav, the output density over the input density at
10 kHz, which is the magnitude of Gm there. A run fails if a density is zero
or negative, if the sweep has no point at 10 kHz, if the density is least at
1 Hz, or if it never reaches twice the floor. ngspice refuses .noise under
KLU, so the deck selects SPARSE just before the analysis. On the RC netlist
that makes the noise run the slowest bench of a condition, 17 to 56 s on two
cores in the run of section 7.

The cmrr bench runs two AC analyses at 1 Hz, the first with 1 V on V and the
second with 1 V on the common mode, and takes the current in the source on
OUT as the differential and the common-mode transconductance. cmrr_db is the
ratio of their magnitudes. gcm_nav keeps its sign, the real part of the
common-mode current. In a run of the same two analyses outside the tests,
on the schematic netlist of commit 976f3ff at tt 27 °C, the common-mode
current at 1 Hz lay 0.25° from its DC phase, so its magnitude was within
1e-5 of its real part. Section 7 compares it with the DC slope.

The tune bench takes Gm at V = 0 from the points at ±5 mV at the nominal
common mode, first at I_B/16 and then at I_B, and gm_ratio is the second
over the first.

2. Simulator settings
---------------------

The coupling capacitors of the RC extraction (5,105 of them) give the
SPARSE solver a fill-in of 118,838 entries on 1,707 equations, so one
operating point took 29 s, of which 26 s were factorisation. KLU solves the
same operating point in 0.7 s. Without help it reports the matrix
singular, and the dc sweeps then fell back to gmin and source stepping at
many points, which made them slower than SPARSE. signoff/transconductor.toml
therefore sets `klu rshunt=1e15` for every simulation, so that each node
sees 1e-15 S to ground, a thousandth of gmin.

The op, dc and out benches were run both ways at all nine conditions. The
SPARSE figures come from the CI run of commit d2732c4, and the KLU figures
from `signoff run signoff/transconductor.toml` on the sources of commit
6ed88b1, which changes only the options. The table below gives the largest
relative difference over the nine conditions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
     - Where
   * - idd
     - 2.5e-7
     - ff 85 °C
   * - gm
     - 4.2e-8
     - ff −40 °C
   * - rout
     - 2.5e-4 (3,909.6 against 3,910.6 MΩ)
     - ss 85 °C
   * - out_low
     - 9.7e-6
     - tt 85 °C
   * - out_high
     - 0
     -
   * - window_v, vx_v
     - 0 to the six printed digits, except vx_v at tt 85 °C (1.5e-6)
     -

The spec benches took 58 s against 2,527 s on two cores.

The thd, cm and offset benches were compared in the same two ways once, at
tt 27 °C, with ``signoff sim CONFIG BENCH --corner tt --at temp=27`` on the
sources of commit b644cab. CONFIG was signoff/transconductor.toml for KLU
with the shunt, and for SPARSE without it a copy under another name with
`options = "sparse"` and 120 minutes for each of the three benches. The
figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - SPARSE, no shunt
     - KLU with shunt
   * - thd_db, hd2_db, hd3_db
     - −59.5016, −67.6183, −60.2329
     - the same
   * - fund_ua
     - 2.92716
     - the same
   * - span_v, low_v, high_v
     - 1.65, 1.65, 3.3
     - the same
   * - gm_mid_uav
     - 9.74856
     - the same
   * - offset sigma (40 samples)
     - 1.478213389 mV
     - 1.478213443 mV
   * - wall time, extraction included
     - 431 s, 190 s and 522 s
     - 14 s, 10 s and 23 s

The two output currents of the thd bench differed by at most 0.24 pA in
2.93 µA, those of the cm bench by at most 0.15 pA, and no offset sample by
more than 15 nV. KLU without the shunt (`options = "klu"`) gave nothing to
compare. It had not finished the thd bench after the 30 minutes that
`signoff` allows, found no operating point for the cm bench ("Transient op
failed, timestep too small"), and found none for five of the first six
offset samples, after which the run was stopped.

2.1 Floating nodes
~~~~~~~~~~~~~~~~~~

The shunt holds a node that has no DC path at 0 V, and nothing warns of it.
In a run of the op bench outside the tests, on the schematic netlist of
commit b644cab at tt 27 °C, the four gates of M12 were joined to D13 only
through 1 fF. With the shunt the gates sat at exactly 0 V, M12 was off, the
output current was +1.445 µA, and the log held no warning. KLU without the
shunt reported "singular matrix: check node xdut.g12" six times, failed in
gmin and source stepping, and left the gates at 10.8 mV. SPARSE without the
shunt gave 0 V without a warning, as KLU with it did. A planted open is
therefore judged against a gate held at ground, which turns its device hard
off, and not against a floating gate. Running the bench once with
`options = "klu"` named the open gate here.

The extracted netlist also holds 262 nets (named net_*) that reach the
circuit only through coupling capacitors. `signoff` ties each of them to
ground through 1e15 Ω of its own, whatever the options, so they too sit at
0 V in every DC solution.

2.2 Operating point
~~~~~~~~~~~~~~~~~~~

Every operating point falls back to dynamic gmin stepping. The op deck at tt
27 °C did so with the shunt and without it, on SPARSE as on KLU, and on the
schematic netlist as on the extracted one. In the runs of every bench at tt
27 °C named below, that is 57 operating points on the extracted netlist (40
of them the offset samples). In 51 of them the log warns "singular matrix:
check node xdut.p8__a_2400_48950n1", a piece of P8 between M8 and MC8,
before the fallback. With the iteration limit raised from 100 to 10,000 on
the op bench, the direct Newton iteration ran to the limit and still fell
back.

The cause is the start. Every node begins at 0 V, where every NMOS diode
and the stacks that it biases are off and every PMOS with its source at VDD
is fully on. The kit's PSP 103 Verilog-A source has no $limit, so ngspice
limits no voltage step of the hv devices, and the first Newton step at an
off diode is its current over its conductance. MB6 alone, with VBM held at
0.970 V and 1.4 µA driven into VBNC, fell back to gmin stepping as well. At
VBNC = 0 V it conducts 8e-13 S, so the first step is about 1.7 MV. In the
block, with `set ngdebug`, ngspice reports the
iterate as nan at the convergence test, on both netlists. When ngspice
next reorders the matrix, KLU reports "KLU Matrix is SINGULAR, Numerical
Rank: 672" and ngspice names the node of the column where the factorisation
stopped. The piece of P8 is therefore no fault of P8. It has 8 to 80 Ω to
the other pieces of P8, and no run that kept its iterate finite (the
nodeset runs below) reported it.

A nodeset was tried as the starting guess. Two searches on the extracted op
bench, each dropping nets while the operating point still converged
directly, ended with 53 and with 41 of the 68 named nets of the block, and
with different nets. No small set was found, so the trial set every named
net and IBIAS to its operating point on the schematic netlist at tt 27 °C,
rounded to 0.1 V. It was included through the [spice] section of
a renamed copy of signoff/transconductor.toml, and every bench was run with
``signoff sim CONFIG BENCH --corner tt --at temp=27`` on the sources of
commit b644cab, against the same command on signoff/transconductor.toml.
The operating points that fell back are given in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Without nodeset
     - With nodeset
   * - op, thd, noise
     - 1 each
     - 0
   * - dc
     - 6 of 6
     - 3 of 6 (each main sweep, which starts at −1.7·Vx)
   * - out
     - 3 of 3
     - 0
   * - cm
     - 1
     - 192 (89.6 s on one core against 10.5 s on two)
   * - offset
     - 40 of 40
     - 0
   * - cmrr, tune
     - 2 each
     - 0

Run outside `signoff` with its sweep starting at 1.5, 2.0 and 2.7 V in
place of 0.5 V, the cm deck fell back 92, 42 and 0 times. The nodeset is
therefore applied again along the outer sweep of the common mode, far from
the state that it describes. The extracted tt decks were also run
outside `signoff` with the corner and temperature changed to ss and ff at
−40 and 85 °C. There the op, cmrr and tune decks and one offset sample
converged directly, while two or three of the six dc operating points fell
back, and so did two of the three out sweeps, which start at OUT = 0.2 V,
at ss −40 °C and ff 85 °C.

Every figure of every bench stayed within 3e-8 of its value without the
nodeset, except those in the table below, which gives them as `signoff`
prints them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without nodeset
     - With nodeset
     - Relative difference
   * - rout_mohm
     - 4,016.06
     - 4,015.58
     - 1.2e-4
   * - gm_low_uav
     - 1.9254
     - 1.9255
     - 1.1e-5
   * - gm_ratio
     - 5.053745
     - 5.053691
     - 1.1e-5
   * - gcm_nav
     - 0.038633
     - 0.038633
     - 1.1e-5
   * - cmrr_db
     - 108.0233
     - 108.0234
     - 9.0e-7

Each lies below the 2.5e-4 by which SPARSE and KLU differed for rout in the
first table of this section.

The benches carry no nodeset, for four reasons. It must restate nearly the
whole operating point, which follows sizes.spice and would have to be
derived again after every resize. It makes the cm bench slower and leaves
the dc and out sweeps falling back. The R1 latch test builds its deck from
the op bench and sets its own start on D13 to show that the block has one
operating point, and a nodeset on every other net would narrow that check.
And the fallback moves no figure further than that. It costs 0.2 to 0.4 s
for each operating point. On one core the op deck took 0.77 and 0.81 s
against 0.33 and 0.49 s with the nodeset, and one offset sample 0.60 and
0.66 s against 0.44 and 0.45 s.

3. Sign-off figures
-------------------

The figures below come from ``bash .ci/run`` with an empty HOME on two
cores, on a fresh clone of commit 1b35f37 (section 6 gives the run). DRC,
LVS (131 devices, 6 ports), RC extraction (826 resistors and 3,106 fF of
wiring) and the lock passed, and every row of the specification was met at
every condition. The worst figure of each row is given in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Range over the nine conditions
   * - idd
     - at most 25 µA
     - 14.47 µA (ff 27 °C)
     - 14.45 to 14.47 µA
   * - gm
     - 8 to 12 µA/V
     - 8.307 µA/V (ss 85 °C), 11.547 µA/V (ff −40 °C)
     - 3.8% to spare on each side
   * - thd
     - at most −40 dB
     - −46.72 dB (ff −40 °C)
     - −70.15 to −46.72 dB
   * - cm_span
     - at least 0.8 V
     - 1.51 V (ss 85 °C)
     - 1.51 to 1.79 V
   * - offset
     - sigma at most 2 mV
     - 1.509 mV (ss 85 °C)
     - 1.452 to 1.509 mV
   * - area
     - at most 40,000 µm²
     - 30,725 µm²
     -
   * - rout
     - at least 500 MΩ
     - 2,628 MΩ (ff −40 °C)
     - 2,628 to 4,658 MΩ
   * - out_low
     - at most 1.2 V
     - 1.101 V (ss −40 °C)
     - 0.975 to 1.101 V
   * - out_high
     - at least 2.7 V
     - 2.808 V (ff 85 °C)
     - 2.808 to 2.883 V

The table below gives the figures of the new benches at each condition,
beside the hand values of the sizing script (``make sizing``). The hand THD
is that of the quad with ideal mirrors, and the hand lower edge is where a
sink of the quad leaves saturation at V = 0.

.. list-table::
   :header-rows: 1

   * - Condition
     - thd_db
     - hd2_db
     - hd3_db
     - Hand THD
     - span_v
     - low_v
     - Hand low edge
     - Offset sigma
     - Hand sigma
   * - tt −40 °C
     - −48.59
     - −64.21
     - −48.72
     - −49.7
     - 1.72
     - 1.58
     - 1.646
     - 1.467 mV
     - 1.41 mV
   * - tt 27 °C
     - −59.50
     - −67.62
     - −60.23
     - −62.8
     - 1.65
     - 1.65
     - 1.714
     - 1.478 mV
     - 1.42 mV
   * - tt 85 °C
     - −70.15
     - −70.64
     - −80.08
     - −71.8
     - 1.58
     - 1.72
     - 1.793
     - 1.492 mV
     - 1.43 mV
   * - ss −40 °C
     - −50.43
     - −64.77
     - −50.59
     - −52.0
     - 1.65
     - 1.65
     - 1.722
     - 1.480 mV
     - 1.42 mV
   * - ss 27 °C
     - −63.34
     - −68.10
     - −65.11
     - −72.0
     - 1.58
     - 1.72
     - 1.793
     - 1.493 mV
     - 1.43 mV
   * - ss 85 °C
     - −66.83
     - −71.04
     - −68.91
     - −65.1
     - 1.51
     - 1.79
     - 1.876
     - 1.509 mV
     - 1.44 mV
   * - ff −40 °C
     - −46.72
     - −63.59
     - −46.81
     - −47.4
     - 1.79
     - 1.51
     - 1.567
     - 1.452 mV
     - 1.40 mV
   * - ff 27 °C
     - −55.92
     - −67.09
     - −56.27
     - −57.3
     - 1.73
     - 1.57
     - 1.632
     - 1.461 mV
     - 1.41 mV
   * - ff 85 °C
     - −67.64
     - −70.20
     - −71.19
     - −75.3
     - 1.66
     - 1.64
     - 1.707
     - 1.473 mV
     - 1.42 mV

Where the third harmonic sets the THD (every condition at −40 °C, and
27 °C at tt and ff) the bench lies within 0.7 to 3.3 dB of the hand value.
At ss 27 °C the third harmonic sets it too, but the hand value is 8.7 dB
lower. The hand THD dips there, below its value at ss 85 °C, and the bench
shows no such dip.

Elsewhere a second harmonic of −64 to −71 dB sets it. The hand model, a
symmetric quad with ideal mirrors, has no even harmonic. The same deck on
the schematic netlist, run outside the tests on the sources of commit
1b35f37, gave −72 to −75 dB for that line (tt at 27 and 85 °C, ss at 27 and
85 °C, ff at 85 and −40 °C). The circuit therefore has it before
extraction, and the extracted layout raises it by 3 to 8 dB.

Every upper end of the span is VDD. The lower ends lie 0.06 to 0.09 V below
the hand edges.

4. Checks of the benches
------------------------

The post scripts and decks are checked by the tests named below, each
against a hand calculation or a second simulation. The tests print no
figures, so the ones quoted here were read from the same test code run on
the sources of commit 1b35f37.

- tests/test_thd_post.py feeds thd_post.py a sine with a third harmonic
  40 dB down (−40.00 dB), harmonics at −40 and −50 dB (which add as powers),
  harmonics 9 and 10 (only 9 counts), an inverted wave, a drift just inside
  and just past the settling limit, and missing or damaged files. It runs
  the deck on the schematic netlist at tt 27 °C and compares thd_db, hd2_db
  and hd3_db with ngspice's own `fourier` of the same run within 0.1 dB,
  and fund_ua with its fundamental within 0.5%.
  The same comparison was run once outside the tests, on the extracted
  netlist at tt 27 °C (the sign-off run's deck with `fourier` added): both
  gave −59.50 dB.
- tests/test_cm_post.py checks the span on made-up curves: a point 0.1%
  inside and 0.1% outside the band above and below, a 9% ramp that stays
  within 5% of its middle, two flat stretches of unequal length in both
  orders, no window, and damaged tables. It runs the deck on the schematic
  netlist at tt 27 °C, where the lower end is 1.64 V against the hand edge
  of 1.714 V, inside the allowed 0.1 V below to 0.05 V above. At 2.71 V its
  Gm matches the dc bench's gm_uav of the same netlist within 0.2%.
- tests/test_offset_bench.py runs the deck on the schematic netlist at tt
  27 °C with seeds 1 to 3 and compares vos_mv with offset_check.py's null
  (which drives the inputs to the offset it finds and confirms that the
  output current vanishes) within 2 µV. It then runs 40 samples, whose sigma
  was 1.441 mV against the hand estimate of 1.420 mV (allowed 25%).

`make mc SAMPLES=200` ran the offset bench on the extracted netlist at tt
with 200 samples (seeds as `signoff` gives them) on the sources of commit
1b35f37: sigma 1.396 mV at −40 °C, 1.405 mV at 27 °C and 1.416 mV at 85 °C,
against the hand estimate of 1.41 to 1.43 mV. The 40-sample figures of the
row lie 5 to 6% above these, inside the spread of 40 samples (11% at one
sigma).

5. Planted fault
----------------

The first planted fault of the specification doubles the width of M3
(tests/faults/m3_width.patch), and the build remakes the schematic, netlist
and layout from the changed sizes file. Two fault entries run it, one on
the gm row and one on the thd row, on the extracted netlist at the nine
conditions. Both were caught in the run of section 6. The table below gives
the figures beside the hand values.

.. list-table::
   :header-rows: 1

   * - Condition
     - Gm (µA/V)
     - Hand Gm
     - THD (dB)
     - Hand THD
   * - tt −40 °C
     - 9.224
     - 9.31
     - −38.64
     - −39.6
   * - tt 27 °C
     - 8.121
     - 8.19
     - −45.36
     - −46.1
   * - tt 85 °C
     - 7.220
     - 7.27
     - −53.26
     - −53.1
   * - ss −40 °C
     - 8.924
     - 9.02
     - −39.78
     - −41.0
   * - ss 27 °C
     - 7.850
     - 7.92
     - −47.24
     - −48.4
   * - ss 85 °C
     - 6.976
     - 7.03
     - −57.23
     - −57.7
   * - ff −40 °C
     - 9.554
     - 9.64
     - −37.44
     - −38.1
   * - ff 27 °C
     - 8.423
     - 8.49
     - −43.45
     - −43.8
   * - ff 85 °C
     - 7.495
     - 7.55
     - −49.88
     - −49.4

The gm row fails at four conditions (tt, ss and ff at 85 °C, and ss at
27 °C), worst 6.976 µA/V at ss 85 °C, 1.02 µA/V past the limit against
0.97 µA/V in the hand analysis. The thd row fails at the three conditions
at −40 °C, worst −37.44 dB at ff −40 °C, 2.56 dB past the limit against
1.9 dB in the hand analysis. Gm is 0.827 to 0.840 times its value without
the fault, against about 0.85 in design-review finding R2. With M3 wider
than M1 the two halves of the quad differ, and the second harmonic sets the
faulted THD (−38.9 dB at ff −40 °C).

6. Runs
-------

The figures of sections 3 and 5 come from one run of ``bash .ci/run`` on a
fresh clone of commit 1b35f37, with an empty HOME, on two cores, on
2026-12-25. It took 8 min 23 s, of which the spec check took 249 s and the
two fault entries 94 s, and pytest passed 436 tests with the one listed
miss. `signoff` ended in SIGNOFF PASS for the transconductor configuration
and in SIGNOFF OPEN for the primitive test layouts, whose open item is the
'tool:' row of signoff/pending. The figures equal, to every printed digit,
those of an earlier `signoff run` on the same sources in the working copy.

.ci/run exited 1 on that commit all the same. Its verdict line read
"SIGNOFF PASS transconductor:", while the script looked for the name
followed by a space, as in an OPEN line, and so found no verdict. The next
commit accepts a colon there. A second run of ``bash .ci/run`` on a fresh
clone of commit db3e7dc, which carries that repair, exited 0 after 7 min
58 s and gave the same spec figures to every digit.

The post scripts were refactored and the dc bench and the gm_bias row were
added after those runs, so the sign-off was run again. ``bash .ci/run`` on a
fresh clone of commit cfcc000, with an empty HOME, on two cores, took 11 min
21 s and exited 0. pytest passed 566 tests with the one listed miss, the
spec check took 435 s and the two fault entries 88 s. Both configurations
ended in SIGNOFF PASS. The least and greatest figure of every row of section
3 equal those given there to the digits printed.

The offset row was run with 40 samples at each condition. More samples were
run at tt only (section 4). The stretch rows were not part of that run, and
section 7 gives their figures and runs.

7. Stretch rows
---------------

The noise, cmrr and tuning rows of the specification are stretch rows.
`signoff` prints them at the nine conditions after RC extraction, and they
gate nothing. The figures below come from the run named at the end of this
section.

The noise bench gives the figures in the table below, beside the hand noise
of ``make noise``. vn is read at 10 kHz, where the 1/f part adds about 1.5%
to the power density of the white floor.

.. list-table::
   :header-rows: 1

   * - Condition
     - vn_nv_rthz
     - floor_nv_rthz
     - fc_hz
     - Hand vn
     - Hand fc
   * - tt −40 °C
     - 175.2
     - 173.6
     - 466
     - 169.4
     - 429
   * - tt 27 °C
     - 212.1
     - 210.6
     - 440
     - 205.0
     - 402
   * - tt 85 °C
     - 247.4
     - 246.0
     - 412
     - 239.2
     - 377
   * - ss −40 °C
     - 180.0
     - 178.3
     - 485
     - 174.1
     - 447
   * - ss 27 °C
     - 218.3
     - 216.6
     - 458
     - 211.0
     - 420
   * - ss 85 °C
     - 254.7
     - 253.1
     - 429
     - 246.3
     - 392
   * - ff −40 °C
     - 170.0
     - 168.6
     - 448
     - 164.5
     - 411
   * - ff 27 °C
     - 205.6
     - 204.2
     - 422
     - 198.7
     - 386
   * - ff 85 °C
     - 239.6
     - 238.2
     - 395
     - 231.5
     - 362

The largest noise is 254.7 nV/√Hz at ss 85 °C and the least 170.0 nV/√Hz
at ff −40 °C. It rises with temperature because kT rises and Gm falls. The
1/f corner lies between 395 and 485 Hz.

The hand noise (cells/transconductor/noise_hand.py) simulates each of M1 to
M16 alone, unit by unit as drawn, at its current and at the source and drain
voltages of the hand analysis, with its gate held by a diode-connected copy
through a network that is a short at DC and a ground at every frequency of
the sweep. Each drain noise then reaches OUT with a gain of 1, or 2 for M5,
M6, M8 and M13, which feed both a source-node copy and an output copy, and
the sum is divided by the hand Gm. M17 feeds both sinks and cancels. These
gains were checked once outside the tests, on the schematic netlist of
commit 976f3ff at tt 27 °C, by an AC current of 1 A across each device in
turn. OUT received 0.978 to 1.000 A from the devices of gain 1 and 1.965 to
1.977 A from those of gain 2. The cascodes and bias devices gave at most
7.9e-4 A and M17 1.9e-3 A. The hand lies 3.3% to 3.4% below the bench at
every condition. The PMOS mirror inputs M5, M6 and M8 give 20% of the output
noise power each, M7 and M9 5% each, and M13 7%, while the four devices of
the quad give 1.8% each. The noise of the block is therefore set by the PMOS
mirrors, whose gm in the hand analysis is 13.2 µA/V at tt 27 °C against
4.9 µA/V for a quad device at about the same current.

With every device's drain on its own gate, the hand gave 167.5 nV/√Hz at
tt 27 °C, 21% below the bench. With each drain at its voltage in the block
(the PMOS mirror drains 0.36 V below VDD, near the edge of saturation) the
hand gave 205.0 nV/√Hz. The bias drop of the low-voltage cascode therefore
sets part of the noise.

The cmrr bench and the tune bench give the figures in the table below,
beside the hand ratio of the refined law at the nominal common mode.

.. list-table::
   :header-rows: 1

   * - Condition
     - cmrr_db
     - gcm_nav
     - gm_low_uav
     - gm_high_uav
     - gm_ratio
     - Hand ratio
   * - tt −40 °C
     - 107.57
     - 0.0466
     - 2.134
     - 11.135
     - 5.219
     - 5.415
   * - tt 27 °C
     - 108.02
     - 0.0386
     - 1.925
     - 9.731
     - 5.054
     - 5.196
   * - tt 85 °C
     - 108.23
     - 0.0334
     - 1.742
     - 8.610
     - 4.942
     - 5.054
   * - ss −40 °C
     - 106.78
     - 0.0493
     - 2.078
     - 10.759
     - 5.178
     - 5.274
   * - ss 27 °C
     - 107.17
     - 0.0412
     - 1.875
     - 9.393
     - 5.009
     - 5.069
   * - ss 85 °C
     - 107.34
     - 0.0357
     - 1.697
     - 8.308
     - 4.896
     - 4.923
   * - ff −40 °C
     - 108.49
     - 0.0434
     - 2.194
     - 11.549
     - 5.265
     - 5.605
   * - ff 27 °C
     - 109.05
     - 0.0356
     - 1.980
     - 10.108
     - 5.106
     - 5.381
   * - ff 85 °C
     - 109.30
     - 0.0307
     - 1.791
     - 8.953
     - 4.998
     - 5.217

The cmrr row holds the CMRR of the matched cell as extracted, with no
mismatch, which is 106.78 dB at worst (ss −40 °C). On the schematic netlist
the same bench gives 127.86 dB at tt 27 °C. Extraction raises the
common-mode transconductance about tenfold, and in the same run the cm
bench's output current at V = 0 was 2.19 nA at tt 27 °C against −4 pA on
the schematic, so the wiring of the extracted block leaves a systematic
mirror error that the schematic does not have.

A matched cell's CMRR is set by mismatch. ``make mc BENCH=cmrr SAMPLES=40
TEMP=27`` ran the bench with 40 fixed-seed mismatch samples at tt 27 °C on
the extracted netlist of commit 976f3ff, outside the gate. The CMRR ranged
from 92.97 to 134.37 dB with a sigma of 8.38 dB, and gcm_nav from −0.0818
to 0.2184 nA/V with a sigma of 0.0746 nA/V. A common-mode transconductance
of three times that sigma against a Gm of 9.73 µA/V gives 92.8 dB. Mismatch
therefore takes the CMRR about 15 dB below the matched figure at the worst
of 40 samples, still 33 dB above the 60 dB of the row. The row, as the
specification writes it, takes no mismatch samples, so it holds the matched
figure and not this one.

The tuning ratio lies between 4.896 (ss 85 °C) and 5.265 (ff −40 °C), so it
never falls short of the 3.6 of the row. It lies above the square law's 4
at every condition. At I_B/16 the quad carries about 1.1 µA per square
(90 nA in a 4/50 stack), in moderate inversion, where gm/I is higher than
the square law gives, so Gm at I_B/16 is 0.19 to 0.20 of its value at I_B
and not 0.25. Over the 16:1 range Gm follows I_B to the power 0.57 to 0.60
rather than 0.5. The hand ratio of the refined law lies 0.6% (ss 85 °C) to
6.5% (ff −40 °C) above the bench. The fitted laws cover 1 to 100 µA per
square, so I_B/16 lies at the bottom of their range, where the refined law
is least exact. Design-review finding R3 measured 2.8 to 3.15 over I_B/4 to
4·I_B, where the sinks leave saturation at the top of the range, which this
range avoids.

The benches are checked by the tests named below, on the schematic netlist
at tt 27 °C. The figures quoted were read from the same test code run on the
sources of commit 976f3ff.

- tests/test_noise_bench.py compares the bench with the hand noise: vn
  211.7 against 205.0 nV/√Hz (allowed 15%), the floor 210.1 against
  202.0 nV/√Hz (15%), the corner 442 against 402 Hz (a factor of 1.4), and
  gain_uav 9.692 against the hand Gm of 9.797 µA/V (5%). It runs the same
  deck with OUT held directly by vout and .noise on v(OUT), which reads
  zero and must fail in noise_post.py.
- tests/test_noise_post.py checks noise_post.py on made-up spectra: a
  white floor with a 1/f part of known corner (440 Hz read as 441.4 Hz, the
  chord of the log-log interpolation), a first point 2.01 and 1.99 times the
  floor, two dips of unequal depth in both orders, a spectrum least at its
  first point, and missing, garbled, zero, negative, unsorted and short
  spectra, and one with no point at 10 kHz.
- tests/test_cmrr_bench.py compares the common-mode transconductance of the
  AC run (0.003948 nA/V) with the DC slope of the output current at V = 0
  in the cm bench's sweep over 2.69 to 2.71 V (0.003944 nA/V), allowed 2%
  and the same sign, and the CMRR with the ratio of the cm bench's Gm to
  that slope (127.86 against 127.87 dB), allowed 0.2 dB. The same
  comparison was made once outside the tests on the extracted netlist at
  tt 27 °C, from the cm bench's table in the sign-off run: 0.03865 against
  0.03863 nA/V.
- tests/test_tune_bench.py compares gm_ratio with the hand ratio (5.067
  against 5.196, allowed 5%), gm_low_uav (1.926 against 1.886 µA/V, 5%) and
  gm_high_uav (9.760 against 9.797 µA/V, 3%).

The figures of the tables come from ``bash .ci/run`` on a fresh clone of
commit 976f3ff, with an empty HOME, on two cores. It took 10 min 2 s, of
which the spec check took 373 s and the two fault entries 74 s, and pytest
passed 476 tests with the one listed miss. `signoff` ended in SIGNOFF PASS
for the transconductor and in SIGNOFF OPEN for the primitive test layouts,
as before. The least and greatest figure of each binding row equal those of
section 3 to the digits printed there. The hand columns come from ``make
noise`` and from the hand analysis on the same sources.

7.1 Bias tolerance
~~~~~~~~~~~~~~~~~~

The gm row holds Gm at nominal I_B only. The gm_bias row of
signoff/transconductor.toml runs the dc bench with I_B 10% low and 10% high
at the nine conditions and prints gm_uav. It is a stretch row without
limits, so it gates nothing. The bench multiplies the I_B of sizes.spice by
its parameter ib_factor (1 unless a row sets it), and each sweep still ends
at 1.7 Vx of the I_B it runs. `signoff` writes an 'at' parameter both ahead
of the deck and after it, and the copy after the deck overrides the
default. The deck writes the I_B it applied to dc_bias.txt, from which
dc_post.py takes vx_v, so vx_v is the Vx of the run.

The table below gives Gm at the three currents.

.. list-table::
   :header-rows: 1

   * - Condition
     - 0.9·I_B (µA/V)
     - I_B (µA/V)
     - 1.1·I_B (µA/V)
   * - tt −40 °C
     - 10.476
     - 11.133
     - 11.760
   * - tt 27 °C
     - 9.181
     - 9.730
     - 10.251
   * - tt 85 °C
     - 8.139
     - 8.610
     - 9.056
   * - ss −40 °C
     - 10.126
     - 10.757
     - 11.358
   * - ss 27 °C
     - 8.867
     - 9.392
     - 9.890
   * - ss 85 °C
     - 7.857
     - 8.307
     - 8.733
   * - ff −40 °C
     - 10.860
     - 11.547
     - 12.204
   * - ff 27 °C
     - 9.532
     - 10.108
     - 10.655
   * - ff 85 °C
     - 8.458
     - 8.953
     - 9.422

Gm follows I_B to the power 0.53 (85 °C) to 0.58 (−40 °C), above the
square law's 0.5, as over the wider range of the tuning row. Gm leaves the
8 to 12 µA/V of the gm row at two of the eighteen points, 7.857 µA/V at
ss 85 °C with I_B 10% low and 12.204 µA/V at ff −40 °C with I_B 10% high.
Runs at those two conditions in steps of 0.2% of I_B place the edges
between 6.8% and 7.0% on each side. Gm was 8.004 µA/V at 0.932·I_B and
7.994 µA/V at 0.930·I_B (ss 85 °C), and 11.997 µA/V at 1.068·I_B and
12.010 µA/V at 1.070·I_B (ff −40 °C). I_B must therefore be held within
±6.8% of its nominal value for Gm to meet the gm row at every condition.
Under the square law the same 3.8% of Gm to spare would allow 7.3% low
and 8.0% high. Only the dc bench was run off nominal I_B.

tests/test_benches_nominal.py runs the dc bench on the schematic netlist at
tt 27 °C with ib_factor left at 1 and set to 0.9 and 1.1. It checks the
applied I_B and holds the ratios of Gm and of the sweep end to the square
root of the factor within 2%. Read from the same test code on the sources
of commit c98f027, the Gm ratios were 0.9434 and 1.0537 against 0.9487 and
1.0488.

The figures of the table come from ``signoff sim
signoff/transconductor.toml dc --corner tt,ss,ff`` on the extracted
netlist of commit c98f027, on one core. It made the 9 runs of the gm row
and the 18 of the gm_bias row in 2 min 18 s, so the row adds about 90 s of
one core to the spec check. The edges come from the same command at
``--corner ss --at temp=85 --at ib_factor=0.930,0.932`` and ``--corner ff
--at temp=-40 --at ib_factor=1.068,1.070``. The nominal figures at ss 85 °C
and ff −40 °C equal the worst gm figures of section 3. A whole ``signoff
run signoff/transconductor.toml`` of the same commit, on one core, ended in
SIGNOFF PASS after 17 min 1 s, of which the spec check took 870 s, and
printed the same gm_bias figures.
