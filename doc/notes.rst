.. ============================================================================
.. notes.rst   design notes, findings and failures
.. ============================================================================

=====================
Armtank design notes
=====================

1 VCO core
==========

1.1 Design
----------

The core is a complementary cross-coupled pair on a tank made of the
synthesized coil, a 3-bit binary MIM bank and an accumulation-mode varactor
pair. A PMOS mirror sets the tail current, and a 1:4 NMOS pre-mirror of iref
feeds its diode. The figures of sections 1.2 to 1.3 are from the schematic
(sg13_lv devices, sg13_hv_svaricap, cap_cmim) with the estimated wire loads of
vco_core (60 fF a tank node, 50 fF on tail) and the first coil model
(1.923 nH, Q 9.98 at 2.4 GHz and 27 C, Q 8.23 at 85 C). Section 1.6 gives the
drawn core, whose extraction replaced the estimate and moved the coil to
1.867 nH, and section 1.6.9 the larger bank and smaller varactor that widen
the coverage margin. The sizing runs loaded each tank node with 40 fF
standing for
the prescaler input, which section 2.4 measured at 38.5 fF. The coverage,
swing and startup benches now load the tank with the prescaler chain itself
and div4 with the counter's clock input; chapter 5 gives their figures.

The ports of vco_core are listed below.

======  ==========  ===================================================
Pin     Direction   Function
======  ==========  ===================================================
outp    analog      tank node, to the coil, LO buffer and prescaler
outn    analog      tank node
vtune   analog in   varactor well, 0 V to VDD (1 kOhm source in benches)
b0..b2  in          bank code; band 0 (all off) is the highest frequency
en      in          active high; when low, tail, pre-mirror and ipre are off
iref    analog in   50 uA sourced into the NMOS diode
ipre    analog out  50 uA sourced to the prescaler bias
VDD     supply      1.14 V to 1.26 V
VSS     supply      ground
======  ==========  ===================================================

The device sizes are given in the following table.

=============  ======================================  ======================================
Block          Device                                  Size
=============  ======================================  ======================================
cross_pair     NMOS pair, gates contacted both ends    200 um / 0.30 um, 8 fingers
cross_pair     PMOS pair, n-well on tail               280 um / 0.13 um, 28 fingers
tail_mirror    iref diode, pre-mirror                  4 um and 16 um / 1 um
tail_mirror    PMOS diode, tail, ipre branch           40, 500 and 10 um / 0.3 um
tail_mirror    enable switch, gate pull-up             8 um and 1 um / 0.13 um
cap_bank       unit: two MIM plates, switch            18 um x 14 um, 61.76 um / 0.13 um
cap_bank       plate pull-downs, a unit                1 um / 0.13 um
cap_bank       plate tie NMOS, a unit                  0.5 um / 0.13 um
cap_bank       plate tie rppd, a unit                  0.5 um x 5 um
cap_bank       bit inverter, a bit                     PMOS 1 um, NMOS 0.5 um, both 0.13 um
varactor_pair  four sg13_hv_svaricap cells             w 9.74 um, l 0.8 um, Nx 10
coil           synthesized spiral, L=1.87n target      1.867 nH, Q 10.18 at 2.4 GHz
=============  ======================================  ======================================

The plates of a switched-off unit are tied to their own tank node through an
NMOS of least width, gated by the inverted bit, in series with an rppd. Their
DC level is therefore the tank's common mode at all times, near VSS while en
is low and about 0.43 V in oscillation at vtune = VDD. An enable edge or a
common-mode step moves tank and plates together, and no charge is left
across the MIM. A tie carries only the difference between its tank node and
its plate, so it loads the tank little, and the bank draws no DC current.
In steady oscillation the off plates follow the tank through their MIM
within about -0.03 V to 1.0 V, so the switch stays off. The plates of a
switched-on unit sit at VSS through the pull-downs, which share the switch's
gate.

The tie NMOS is on the tank side and of least width, because its channel sits
on the tank node with its gate at AC ground and adds to the band 0
capacitance. When a bit falls, the plates start from VSS and swing down to
about -0.6 V for the first cycles. The rppd (2.7 kOhm a unit at tt) then takes
most of the difference to the tank node, which keeps the tie NMOS's gate
voltages under 1.6 V. The widths of the tie NMOS and rppd scale with the units
of the bit, so the plates of every bit settle with the same time constant
(3.5 ns at tt). When a bit rises, the switch conducts as early as the
pull-downs, because the off plates sit at the tank's common mode, and it
collapses the swing before the plate level falls. Section 1.4.1 gives the
bank's figures.

1.2 Sizing
----------

1.2.1 Pair length
~~~~~~~~~~~~~~~~~

The pair devices were swept over length as diodes at 1.25 mA, at their own
widths (benches/sizing/pair_vgs.sp). The sum of the gate-source voltages at a
common length is given below.

==========  ===========  ==========  ==========
Length      ss_cold      ss_hot      tt
==========  ===========  ==========  ==========
0.13 um     1.134 V      1.003 V     0.949 V
0.20 um     1.069 V      0.954 V     0.912 V
0.25 um     1.053 V      0.948 V     0.905 V
0.30 um     1.047 V      0.952 V     0.907 V
0.35 um     1.048 V      0.961 V     0.912 V
0.50 um     1.063 V      0.998 V     0.941 V
==========  ===========  ==========  ==========

No common length meets VDD - 0.10 V = 1.04 V at ss_cold. The NMOS voltage
falls with length, but at 1.25 mA the PMOS voltage rises with it, and the
kit's threshold falls only about 25 mV between 0.13 um and 0.30 um. The NMOS
pair is therefore at 0.30 um and the PMOS pair at 0.13 um, which gave 1.036 V
at ss_cold (104 mV for the tail) and 0.913 V at ss_hot with 50 um NMOS
fingers. In the kit model the NMOS threshold rises as fingers get narrower and
the PMOS magnitude rises above 10 um a finger. The gate resistance of section
1.2.5 sets the NMOS fingers at 25 um, and the sweep was run again at that
width.

==========  ===========  ==========  ==========
Length      ss_cold      ss_hot      tt
==========  ===========  ==========  ==========
0.13 um     1.148 V      1.017 V     0.962 V
0.20 um     1.084 V      0.970 V     0.927 V
0.25 um     1.069 V      0.964 V     0.921 V
0.30 um     1.063 V      0.969 V     0.922 V
0.35 um     1.064 V      0.978 V     0.928 V
0.50 um     1.079 V      1.015 V     0.957 V
==========  ===========  ==========  ==========

With the NMOS pair at 0.30 um in 25 um fingers and the PMOS pair at 0.13 um,
the sum is 1.052 V at ss_cold (88 mV for the tail), 0.929 V at ss_hot and
0.874 V at tt. The narrower fingers cost 16 mV of tail headroom.

1.2.2 Pair capacitance and loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair alone was run in .ac at 2.6 GHz with the tank nodes held at the
common mode that 2.5 mA sets (benches/sizing/pair_cap.sp).

=========  ===========  ===========  ========================
Corner     Capacitance  Common mode  (gmn + gmp)/2
=========  ===========  ===========  ========================
tt         789 fF       0.350 V      16.3 mS
ff_cold    828 fF       0.337 V      18.9 mS
ss_hot     763 fF       0.369 V      14.5 mS
ss_cold    788 fF       0.429 V      19.1 mS
=========  ===========  ===========  ========================

The pair is 28 fF over the 800 fF limit of the budget at ff_cold, because the
widths are set by the headroom of section 1.2.1. The tank resistance in band 7
at vtune 0 V is 172 Ohm differential at ss_hot and 262 Ohm at ss_cold (.ac of
the passive tank). At 2.5 mA the loop gain is 2.5 at ss_hot. At rest the tail
delivers 2.20 mA there, where the pair gives 13.4 mS and the loop gain is 2.3.
At ss_cold the loop gain is 4.2 at the resting 1.87 mA.

1.2.3 Capacitance budget
~~~~~~~~~~~~~~~~~~~~~~~~

The budget below is small-signal at 2.44 GHz and tt, with the tank at its
0.35 V common mode. The effective totals come from the coverage frequencies
and the coil inductance.

=================================================  ===============
Item                                               Differential
=================================================  ===============
coil pi model (element values)                     about 15 fF
LO buffer load, 20 fF a node                       10 fF
prescaler input, 40 fF a node in the sizing runs    20 fF
wiring estimate, 60 fF a node                      30 fF
cap_bank, all units off                            84 fF
cross_pair, .ac at 2.6 GHz                         789 fF
varactor_pair, vtune at VDD                        528 fF
total, small-signal                                1.48 pF
total in oscillation, band 0 at VDD (2.796 GHz)    1.69 pF
cap_bank step, small-signal and in oscillation     136 fF, 112 fF
varactor span 0 V to VDD, small-signal             427 fF
varactor span in oscillation, band 0               353 fF
total in oscillation, band 7 at 0 V (2.139 GHz)    2.88 pF
=================================================  ===============

The varactor spans 0.8 of its least capacitance (955 fF to 528 fF), not a
quarter of it, so five cells leave room for the pair. The difference between
the small-signal and oscillating totals is the large-signal average of the
varactor and the pair.

1.2.4 Tail settling
~~~~~~~~~~~~~~~~~~~

The tail mirror was run with the pair as its DC load, drains joined
(benches/sizing/tail_settle.sp). Times are from the 50% point of the enable
edge.

=========  =============  ===============  ============  ============
Corner     Gate at 99%    Current at 90%   Tail at rest  Tail Vsd
=========  =============  ===============  ============  ============
ss_cold    5.4 ns         4.8 ns           1.87 mA       0.137 V
ss_hot     5.7 ns         4.9 ns           2.20 mA       0.247 V
tt         5.3 ns         4.6 ns           2.38 mA       0.348 V
ff_cold    4.8 ns         4.2 ns           2.55 mA       0.440 V
=========  =============  ===============  ============  ============

The gate settles within the 10 ns budget. At rest at ss_cold the tail sits at
0.137 V and gives 75% of its current. Once the core oscillates the tail node
falls, and the supply current of the startup bench settles at 2.49 mA at
ss_cold (2.77 mA at tt, both including the 0.30 mA of the diode, ipre and
iref branches).

1.2.5 Gate resistance
~~~~~~~~~~~~~~~~~~~~~

The kit model and a capacitance-only extraction leave out the distributed
gate resistance of the pair. It was estimated from the sheet resistance of
salicided GatPoly, 7 Ohm/sq (SG13G2 Process Specification, sheet resistances,
and the kit's rsil model, which reads 7.98 Ohm/sq at its worst case). A finger
of width W and length L contacted at one end has an effective resistance of
Rsh W / (3 L), and one contacted at both ends Rsh W / (12 L). The gate
capacitance of one NMOS pair device is 0.61 pF (.ac at 2.6 GHz, ff_cold, gate
at 0.6 V, drain at 0.35 V, run outside the benches).

=============================  ============  ============  =============
NMOS device, 200 um / 0.30 um  R at 7 Ohm    RC            share of period
=============================  ============  ============  =============
4 x 50 um, one end             97 Ohm        59 ps         15%
4 x 50 um, both ends           24 Ohm        15 ps         3.8%
8 x 25 um, both ends           6.1 Ohm       3.7 ps        1.0%
8 x 25 um, both ends, 7.98     6.9 Ohm       4.2 ps        1.1%
=============================  ============  ============  =============

The period at 2.6 GHz is 385 ps, so the limit of 2% is 7.7 ps. The NMOS
fingers are 25 um with both gate ends contacted. The PMOS pair device (28
fingers of 10 um at 0.13 um, 0.37 pF in the same run) gives 1.8 Ohm at
7.98 Ohm/sq and 0.7 ps with both ends contacted.

1.3 Results
-----------

1.3.1 Coverage
~~~~~~~~~~~~~~

The coverage bench runs each band at vtune 0 V and VDD and prints the
contiguous span through 2.44 GHz. The crossed cases put the MIM error and the
varactor oxide error in the same direction (lowcap: process ss with cap bcs;
highcap: process ff, 1.26 V, -40 C with cap wcs).

=================  ========  =========  ====================  ==================
Corner             low_ghz   high_ghz   varactor span (LSB)   source
=================  ========  =========  ====================  ==================
tt                 2.1387    2.7962     3.1                   signoff sim
ff_cold            2.1008    2.6865     3.9                   signoff sim
ss_cold            2.1239    2.8123     2.7                   signoff sim
ss_hot             2.1496    2.8842     2.6                   patched kit copy
ss_cold_lowcap     2.1914    2.8132     3.2                   signoff sim
ss_hot_lowcap      2.2247    2.8852     3.2                   patched kit copy
ff_cold_highcap    2.0402    2.6860     3.1                   signoff sim
=================  ========  =========  ====================  ==================

The least margins are 2.2247 GHz against the 2.28 GHz limit (ss_hot_lowcap)
and 2.6860 GHz against 2.60 GHz (ff_cold_highcap). Adjacent bands overlap by
more than one LSB at every corner. At tt the centre code gives 2.450 GHz
(band 3) and 2.388 GHz (band 4) at vtune = VDD/2.

1.3.2 Swing and start-up
~~~~~~~~~~~~~~~~~~~~~~~~

The swing bench runs bands 0 and 7 at both vtune ends. The startup bench
enables band 7 at vtune 0 V, the slowest case, with a 1 mV differential kick
at the enable edge.

=================  =============  ===========  ===========  ===============
Corner             amplitude_mv   time_ns      tail_ns      source
=================  =============  ===========  ===========  ===============
tt                 665            9.17         4.92         signoff sim
ss_hot             558            12.1         5.5          patched kit copy
ss_cold            ..             9.70         7.12         signoff sim
ss_hot_lowcap      ..             10.7         5.5          patched kit copy
=================  =============  ===========  ===========  ===============

The four swing amplitudes at ss_hot are 764 mV and 838 mV (band 0) and 558 mV
and 607 mV (band 7) at vtune 0 V and VDD.

1.3.3 Run time
~~~~~~~~~~~~~~

One run on one thread takes the following times.

==========  ==============  ===================
Bench       Corner          Time
==========  ==============  ===================
coverage    every corner    0.75 min to 0.8 min
swing       tt, ss_hot      0.37 min
startup     tt, ss_cold     0.2 min
==========  ==============  ===================

1.3.4 Band change
~~~~~~~~~~~~~~~~~

The band_step bench runs the macro with its loads at vtune = VDD/2, steps
every band bit at 10 ns with a 100 ps edge, and keeps 50.5 ns after the
step. The post script takes the frequency of each group of four cycles and
prints the time after the step at which it last lies more than 0.1% from the
settled frequency. The settled frequency is f_inf of f_inf + a exp(-t/tau),
fitted to the frequency of each cycle from 20 ns after the step to the end of
the run, and a tail that the fit carries past the last cycle counts until
the fit enters 0.1%. Each group is stamped at its end, so the figure is late
by at most four cycles (1.8 ns). The table below was made with the first
form of the bench, which stepped at 20 ns, ran to 90 ns and took its
reference from the mean over the last 15 ns (findings, band change
reference). Both directions run, band 0 to 7 (up) and 7 to 0
(down). The own row band_step holds the slower of the two to 20 ns at every
corner. The figures below are from ``make sim BENCH=band_step CORNER=...`` on
the schematic with the first timed pull-up pair (2 um a unit). Chapter 7
gives the crossing that made it 4 um, and chapter 5 the figures of that bank
on the drawn core. The bank with plate ties of section 1.1 needs no timed
device, since each tie conducts both ways at all times.

=================  ===========  =============  ================================
Corner             up           down           source
=================  ===========  =============  ================================
tt, first bank     50.2 ns      18.7 ns        0.5 um / 2 um pull-downs
tt                 7.6 ns       6.9 ns         strong pull-downs, timed pull-up
ss_hot             6.9 ns       9.0 ns
ss_cold            8.9 ns       11.6 ns
ff_cold            7.3 ns       7.7 ns
=================  ===========  =============  ================================

1.4 Findings
------------

Pair headroom
   Cause: at a common length no pair meets 1.04 V at ss_cold (1.047 V at
   best, at 0.30 um). Fix: NMOS at 0.30 um with 50 um fingers and PMOS at
   0.13 um with 10 um fingers, 1.036 V.

Pair capacitance
   Cause: the widths that the headroom needs give 828 fF at ff_cold against
   800 fF. Fix: the budget is closed with the measured figure, and the
   varactor takes less because its span is 0.8 of its capacitance.

Tuning range
   Cause: the first bank (10.5 um units) with seven varactor cells covered
   only 2.16 GHz to 2.66 GHz at tt, because the pair is fixed capacitance.
   Fix: 14 um units and five varactor cells, 2.14 GHz to 2.80 GHz at tt and
   every crossed case inside the limits.

Tail compliance
   Cause: a 2.5 mA PMOS tail of practical size is not saturated at 0.10 V
   (500 um / 0.3 um gives 75% of its current at 0.137 V at ss_cold). Fix:
   none at rest. In oscillation the tail node falls and the current recovers,
   and start-up at ss_cold takes 9.7 ns.

Varactor model above 52 C
   Cause: the well-to-substrate diode of the kit's sg13_hv_svaricap (vj =
   0.1 V, default temperature equation) has a negative junction potential at
   85 C, its capacitance is nan under reverse bias, and every transient with
   vtune above about 0.1 V stops at its first time point. The kit's
   maintainers record the fault as "sg13_hv_svaricap: ngspice transient
   fails above 52.47 C with positive control bias". Fix: their fix (vj =
   0.3357 V) is applied in the kit overlay of ``make kit``, and every
   simulation runs on it.

Band change
   Cause: the plates of a switched-off unit sat at VDD, and the first bank
   discharged them through 0.5 um / 2 um pull-downs, so a switch turned on
   had no gate drive for tens of nanoseconds (band 0 to 7 settled in 50 ns
   at tt). Fix: strong pull-downs, which conduct only beside a conducting
   switch, and a timed PMOS pull-up pair for the other direction; 7.6 ns at
   tt and 11.6 ns at ss_cold.

Band change at slow cold with fast passives
   Cause: with best-case rppd and MIM the pull-up timer is a fifth shorter,
   and slow cold PMOS left the plates short of VDD when it ended, so band 7
   to 0 settled in 20.30 ns at ss, 1.14 V, -40 C (make crossings). Fix: the
   timed pull-up pair doubled to 4 um a unit, 3.68 ns there. The pair later
   gave way to the NMOS chargers of the next entry, 8.19 ns there on the
   drawn core, and those to the plate ties, which need no timer. The case
   stays among the bank's crossings of ``make crossings``.

Device voltages in the bank
   Cause: the plates of a switched-off unit sat at VDD and follow the tank
   through about 0.92 of its swing, so in band 0 at vtune = VDD they peaked
   at 1.69 V at ff_cold. The switch's drain-to-gate and drain-to-bulk
   voltages, and those of the pull-downs and hold pull-ups beside it, went
   over the 1.6 V limits of the kit's sg13_lv cards. Fix: the off plates sat
   on a bias line vb at 0.70 VDD, and the timed PMOS pair that charged them
   to VDD was replaced by an NMOS follower on each plate, which stopped by
   itself near vb. The next entry gives how that bank failed.

Band change reference
   Cause: band_step took its reference from the mean frequency 35 ns to
   50 ns after the step, so a slow tail of the plate level lay mostly inside
   the reference. A 0.2% tail with a 100 ns time constant showed at most
   0.07% against it, and the row read settled after the fast part (design
   review, section "Review of the biased bank and the CI time"). Fix: the
   reference is the settled value of an exponential fitted to the frequency
   tail (section 1.3.4), with 50.5 ns kept after the step. In
   tests/test_band_step.py the made-up 0.2%, 100 ns tail reads 69 ns
   (100 ns times ln 2) and so over the row's 20 ns.

Bank bias through enables and band changes
   Cause: the off plates were held on vb, a fixed level from one shared
   source through weak hold pull-ups, and not relative to the tank, so every
   common-mode move of the tank was stored across the MIM and relaxed with
   the hold pull-ups' time constant of about 100 ns. With en low the NMOS
   pair discharges the tank to about 0 V, and when en rose the tank's common
   mode climbed to about 0.43 V and carried the off plates with it (band 0,
   vtune = VDD: 1.726 V at ff_cold and 1.661 V at ss_cold on the extracted
   core, over 1.6 V for about 40 ns after every enable). After a band change
   from 7 to 0 the NMOS follower conducted at every trough of the plate and
   charged it as a peak rectifier, which also pumped vb (bit-2 plate 1.642 V
   at ff_cold_highcap on the schematic, still 1.59 V 50 ns later). When a
   bit rose, the plates dipped to about -0.5 V while the switch's gate was
   already at VDD, which put about 1.76 V across the switch, the follower
   and the hold pull-up. The stress bench of that time ran only steady bands
   from start-up and saw none of this (design review, section "Review of the
   biased bank and the CI time"). Fix: each off plate is tied to its own tank
   node through a least-width NMOS gated by the inverted bit and an rppd
   (section 1.1), and the bias line, hold pull-ups, followers and timers are
   gone. The stress bench now runs an en rise and a band change each way
   while the tank oscillates, and the bank's own devices stay at or below
   1.442 V over every event (section 1.4.1).

Gate resistance
   Cause: the NMOS pair's 50 um fingers, contacted at one end, carry about
   100 Ohm of distributed gate resistance a device (15% of the period at
   2.6 GHz as RC), which neither the kit model nor a capacitance-only
   extraction sees. Fix: 25 um fingers contacted at both ends, 1.1% of the
   period at the worst-case sheet resistance.

1.4.1 Bank with plate ties
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank alone is measured by the sizing deck benches/sizing/bank_q.sp
(``signoff sim benches/sizing/sizing.toml bank_q --corner C``, schematic,
commit fec557b, 2026-12-26 05:51 UTC). Both tank nodes sit at 0.43 V, the
running tank's common mode at vtune = VDD. An operating point gives the DC
currents and the resistance of the tie and switch devices, an .ac run at
2.6 GHz gives the differential C and Q of bands 0 and 7, and a transient
steps the bits from band 7 to 0 at 2 ns with the tank held and integrates the
tie currents over 60 ns. The former bank on vb was run in the same way from
its netlist of commit 7f68671, with a copy of the deck that leaves out the tie
readings. The figures of both are given below.

==================================  ============  ============  ============
Figure                              tt            ss_hot        ff_cold
==================================  ============  ============  ============
band 0 C, bank on vb                119.4 fF      122.5 fF      116.4 fF
band 0 C, plate ties                121.3 fF      123.2 fF      119.6 fF
band 0 Q, bank on vb                102.1         144.4         70.8
band 0 Q, plate ties                440.5         647.9         296.0
band 7 C, bank on vb                1330.4 fF     1461.3 fF     1198.6 fF
band 7 C, plate ties                1331.7 fF     1462.6 fF     1199.8 fF
band 7 Q, bank on vb                31.36         22.61         41.14
band 7 Q, plate ties                31.38         22.63         41.18
switch on, a unit, both banks       10.23 Ohm     12.93 Ohm     8.64 Ohm
supply current, bank on vb          41.06 uA      35.12 uA      48.28 uA
supply current, plate ties          0.14 nA       0.18 nA       0.17 nA
tie NMOS, a unit                    5.67 kOhm     10.82 kOhm    3.49 kOhm
tie rppd, a unit                    2.68 kOhm     2.96 kOhm     2.41 kOhm
tie charge, band 7 to 0             3.17 pC       3.33 pC       3.02 pC
charge from the tank sources        0.87 pC       0.80 pC       0.95 pC
plate time constant                 3.46 ns       5.07 ns       2.52 ns
==================================  ============  ============  ============

The ties raise the band 0 Q four times, because a tie sees only the small
difference between its tank node and the plate, where a hold pull-up saw the
plate's whole swing against vb. Band 0 gains 1.8 fF at tt from the tie NMOS
on the tank node and from the lower plate level (0.43 V against 0.84 V on
vb), which raises the switch's junction capacitance. The switch and the
pull-downs are those of the former bank, so band 7 and the on-state switch
resistance are unchanged. The supply current of the tied bank is leakage,
the larger of bands 0 and 7, and the tank sources carry under 0.3 nA.

A band change from 7 to 0 moves 3.17 pC at tt through the ties. Only 0.87 pC
of it comes from the tank sources, the charge that the plates hold to VSS,
because the MIM's own charge passes round the loop of its tie. The former bank
had to move about 4.9 pC onto its plates for the same change, against 0.26 pC
held on vb's 0.3 pF (design review, section "Review of the biased bank and the
CI time"). Each plate now draws its charge from its own tank node, and no
source is shared between the bits. The plate time constant is the time from
the bit edge to 63% of the final plate level, and the three bits lie within
0.03 ns of each other.

The stress bench (section 5.7) was run on the schematic at ff_cold and on the
extracted core at ff_cold and ss_cold (``signoff sim signoff/armtank.toml
stress --corner C``, with ``--schematic`` for the first, commit 5d0e6e8,
2026-12-26 06:15 UTC to 06:17 UTC), with vcm held at VSS while en is low
(section 2.1). The worst device voltage of the macro over each event is given
below, with the device that sets it. The steady bands are read over the 5 ns
that end 0.5 ns before the bits move.

=============  ======================  ======================  ======================
Event          schematic, ff_cold      extracted, ff_cold      extracted, ss_cold
=============  ======================  ======================  ======================
en rise        1.420 V, clock pair     1.393 V, vcm switch     1.320 V, clock pair
band 0 to 7    1.321 V, data pair      1.328 V, bit-2 tie      1.277 V, bit-0 tie
band 7 to 0    1.450 V, clock pair     1.425 V, bit-1 tie      1.387 V, clock pair
steady band 0  1.419 V, clock pair     1.372 V, clock pair     1.318 V, clock pair
steady band 7  1.313 V, output stage   1.313 V, output stage   1.226 V, output stage
=============  ======================  ======================  ======================

The clock pair and the data pair are those of the first prescaler stage
(xdut.xpre.xm1 and xs1, gate to bulk), the vcm switch is XMtop of
prescaler_bias (drain to source), and the output stage is the last NMOS of
cml_to_cmos (drain to source). The worst of every run is 1.450 V or less, so
the stress row holds with at least 0.15 V to spare. The same bench and
commit read 1.355 V at tt (bit-1 tie, band 7 to 0), 1.296 V at ss_hot and
1.288 V at ss_hot_lowcap on the extracted core.

The clock gates now start at VSS and rise to their running level through
their 10 kOhm bias resistors, so over the en rise the clock pairs peak at the
end of the window, 25 ns after the edge (1.262 V at tt and 1.374 V at ff_cold
on the extracted core). At tt, ss_hot and ff_cold on the extracted core the
en rise is set instead by the vcm switch for about 30 ps at the edge, when
enb falls and the switch's gate-to-drain capacitance pulls its drain 0.11 V
to 0.13 V under VSS. The steady band 0 window ends 24.5 ns after the en edge,
while the gates are still rising (a mean of 0.778 V against 0.847 V at the
end of the run at ss_cold), so it reads lower than steady oscillation. Back
in band 0 over the last 5 ns of the run, the clock pair reads 1.370 V at
ss_cold, as before the change.

Before the change (the same bench and corners on the netlist of commit
95edf65, 2026-12-26 06:09 UTC to 06:26 UTC), vcm sat at VDD while en was low
and the clock gates started at VDD. The worst point fell 5.5 ns to 7 ns after
the en edge, when the tank's swing was within 10% of its final value and the
gates were still about 0.3 V above their running level. The en rise read
1.643 V on the schematic at ff_cold, and 1.579 V at ff_cold, 1.620 V at
ss_cold and 1.518 V at tt on the extracted core. The stress row was missed at
ss_cold on the extracted core and at ff_cold on the schematic, by the four
clock pair devices of xm1 and xs1 each. Section 2.5 gives the finding.

The worst voltage of the bank's own devices over each event is given below,
from the same runs.

=============  ===========================  ===========================  ===========================
Event          schematic, ff_cold           extracted, ff_cold           extracted, ss_cold
=============  ===========================  ===========================  ===========================
en rise        1.332 V, bit-2 tie, VGD      1.328 V, bit-2 tie, VGD      1.257 V, bit-0 tie, VGB
band 0 to 7    1.307 V, bit-0 switch, VGD   1.328 V, bit-2 tie, VGB      1.277 V, bit-0 tie, VGB
band 7 to 0    1.442 V, bit-0 tie, VGS      1.425 V, bit-1 tie, VGS      1.324 V, bit-0 tie, VGS
steady band 0  1.332 V, bit-2 tie, VGD      1.327 V, bit-2 tie, VGD      1.198 V, bit-2 tie, VGD
steady band 7  1.307 V, bit-0 switch, VGD   1.302 V, bit-0 switch, VGD   1.169 V, bit-0 switch, VGS
=============  ===========================  ===========================  ===========================

The bank's netlist is unchanged, and its figures moved by at most 0.021 V
against the runs before the change (1.421 V for band 7 to 0 on the
schematic). The prescaler's gate level changes how the tank starts, and with
it the tank's phase at the bit edges.

The tie NMOS sees its largest voltage in the first cycles after a bit falls,
when its gate rises to VDD while the plate below its rppd swings under VSS,
and in band 0 from its gate to the tank node. The switches and pull-downs
stay at or below 1.007 V while they are off. In band 7 their gate is at VDD
and the on plates swing a little under VSS, which gives 1.30 V to 1.31 V at
ff_cold. On the extracted core the tie gates go 0.07 V (ff_cold) to 0.15 V
(ss_cold) above VDD for about 0.1 ns as the bits rise, which sets the tie's
figures at the start of band 0 to 7.

The same bench was run on the schematic at ff_cold with the former bank on
vb, its netlist of commit 7f68671 in a copy of the configuration (2026-12-26
06:03 UTC). Its bank devices reached 1.816 V over the en rise (bit-2 switch,
VDB), 1.763 V over band 0 to 7 (bit-2 switch, VDB) and 1.751 V over band 7
to 0 (bit-2 hold pull-up, VDB), and the prescaler's clock pairs reached
1.638 V at the en rise. The clock pairs' figure therefore does not come from
the bank.

The plate levels of the same runs are given below, as the range over the six
plates of their mean over the last 5 ns of each event window, with the tank's
common mode over the same 5 ns.

===========================  ==================  ==================  ==================
Plate level                  schematic, ff_cold  extracted, ff_cold  extracted, ss_cold
===========================  ==================  ==================  ==================
after en rise (off)          0.402 to 0.407 V    0.364 to 0.387 V    0.384 to 0.390 V
tank common mode             0.435 V             0.415 V             0.431 V
after band 0 to 7 (on)       0.000 V             0.000 V             0.000 V
after band 7 to 0 (off)      0.400 to 0.407 V    0.361 to 0.387 V    0.377 to 0.385 V
tank common mode             0.435 V             0.415 V             0.431 V
off plate, highest           0.998 V             0.899 V             0.909 V
lowest, after band 7 to 0    -0.549 V            -0.507 V            -0.601 V
===========================  ==================  ==================  ==================

The off plates settle 0.03 V to 0.05 V under the tank's common mode within
each window and never rise above 1.0 V, against 1.726 V after an enable with
the plates on vb. The lowest level is reached in the first cycles after the
bits fall, before the ties have charged the plates. The plates are under
-0.3 V for at most 0.7 ns in all, within 2.3 ns of the edge.

The bank's own corners left the CI configuration and run in ``make
crossings``, which runs stress, band_step and coverage at ff_cold_highcap,
ss_cold_lowcap and ss_cold_fastpass on the extracted core. The run on commit
dfd1394 (2026-12-26 06:46 UTC to 06:56 UTC, ``make crossings SIM_JOBS=4``,
stress at its 3 ps step) gave the figures below. The plate levels are the
range over the six plates of their mean over the last 5 ns of each window,
and the extremes are over every plate and the whole window.

==============================  ============================  ============================  ============================
Figure                          ff_cold_highcap               ss_cold_lowcap                ss_cold_fastpass
==============================  ============================  ============================  ============================
en rise, worst                  1.395 V, vcm switch, VDS      1.327 V, clock pair, VGB      1.349 V, clock pair, VGB
band 0 to 7, worst              1.319 V, bit-0 inverter, VDS  1.353 V, clock pair, VGB      1.376 V, clock pair, VGB
band 7 to 0, worst              1.418 V, bit-1 tie, VGS       1.372 V, clock pair, VGB      1.378 V, clock pair, VGB
steady band 0, worst            1.374 V                       1.326 V                       1.348 V
steady band 7, worst            1.314 V                       1.240 V                       1.249 V
plates after en rise (off)      0.371 to 0.393 V              0.374 to 0.385 V              0.373 to 0.384 V
plates after band 0 to 7        -0.001 to 0.000 V             -0.001 to 0.000 V             -0.001 to 0.000 V
plates after band 7 to 0        0.376 to 0.381 V              0.374 to 0.380 V              0.374 to 0.380 V
off plate, highest              0.918 V                       0.899 V                       0.910 V
lowest, after band 7 to 0       -0.531 V                      -0.602 V                      -0.601 V
band_step settle_ns             8.92 ns                       7.27 ns                       7.27 ns
coverage low_ghz                2.0175 GHz (11.5%)            2.1708 GHz (4.8%)             2.1712 GHz (4.8%)
coverage high_ghz               2.6866 GHz (3.3%)             2.8184 GHz (8.4%)             2.8191 GHz (8.4%)
==============================  ============================  ============================  ============================

At ff_cold_highcap the band 7 to 0 figure is the bit-1 tie, its gate rising
to VDD against its source at the rppd, which follows the plate under VSS
0.3 ns after the bit falls. The band 0 to 7 figure there is the bit-0
inverter's PMOS as its output falls. The clock pairs of the first prescaler
stage set every figure at the two cold corners. The worst of the three
corners is 1.418 V, 0.182 V under the row's limit, and under the ff_cold
figure of the CI run (section 5.3), so the crossing does not eat the margin
of the CI corners. The same run read band_step 8.92 ns at ff_cold_slowpass
and ff_cold_highcap, the longest of its nine corners, and swing, startup,
divide_drive and whole
met their rows at every crossing corner (the logs in build/crossings).

1.5 Open items
--------------

The loop gain at rest at ss_hot is 2.3 against the target of 2.5, because the
tail mirror loses 12% at 0.25 V against its diode. A longer tail device would
mend it at the cost of gate settling time.


1.6 Layout
----------

1.6.1 Floorplan
~~~~~~~~~~~~~~~

The core is drawn in Magic from the kit's device generators, placed and wired
by hand in layout/vco_core.tcl, with no router. The varactor cells are the
kit's KLayout SVaricap cells, read into Magic unchanged, because Magic's own
SVaricap generator fails the kit's DRC deck. The core measures 160 um by
229 um (36,640 um2), and its vertical axis is x = 0. The blocks are stacked
along the axis as given below, from the top edge down.

==========================  ================  ==========================================
Block                       y (um)            Content
==========================  ================  ==========================================
coil pads                   124 to 140        outp left, outn right, TopMetal2 16 um square
varactor row                101 to 123        four SVaricap cells, gates on the tank
NMOS pair                   63 to 93          ABBA ABBA, substrate ring on VSS
PMOS pair                   36 to 54          7 x ABBA, n-well and ring on tail
tail mirror, PMOS row       13 to 31          diode, tail, ipre branch, enable pull-up
tail mirror, NMOS row       2 to 10           iref diode, 1:4 pre-mirror, enable switch
cap bank, bit 2             -30 to 2          4 units a side, 2 x 2
cap bank, bit 1             -46 to -31        2 units a side
cap bank, bit 0             -62 to -47        1 unit a side
bit inverters               -89 to -65        one a bit, x = -48 um to -36 um
==========================  ================  ==========================================

The ports are labelled on metal in the top cell, as listed below.

======  ===========  ====================================
Port    Layer        Place
======  ===========  ====================================
outp    TopMetal2    top edge, left pad
outn    TopMetal2    top edge, right pad
vtune   Metal2       left edge, above the varactor row
iref    Metal3       left edge, NMOS mirror row
ipre    Metal3       left edge, PMOS mirror row
en      Metal3       right edge, PMOS mirror row
b0..b2  Metal4       bottom edge
VDD     Metal4       bottom edge
VSS     Metal4       bottom edge
======  ===========  ====================================

VDD and VSS run up the bank on 1.5 um Metal4 lines at x = +26.5 um and
-26.5 um. The bits rise on 0.4 um Metal4 lines at x = -22.5 um to -24.5 um,
and the inverted bits from the inverters on lines at x = +22.5 um to
+24.5 um. The NMOS pair reaches VSS on two 2 um Metal5 lines down to the
mirror row. Every N+ area outside a well lies within 12.13 um of a substrate
tie (rule LU.b, 20 um).

1.6.2 Matching
~~~~~~~~~~~~~~

The PMOS mirror devices (diode 40 um, tail 500 um, ipre branch 10 um, all
0.3 um long, 10 um fingers) share one row of 31 units at a 2.4 um pitch, in
the order X T6 D T6 t I t T6 D T6 X (X dummy, T tail, D diode, t a single
tail finger, I the ipre finger). Every finger has its mirror image about the
axis and the ipre finger sits on it, so the three devices have a common
centroid. The iref diode and the pre-mirror (2 um fingers, 1 um long) form
the row X B B A B B X about the axis. The dummies of both rows have all four
terminals on one rail.

The bank is drawn one row a bit. The switch of each bit is on the axis and is
split into two mirrored halves whose columns alternate between the plates,
so bp and bn get equal junction areas. The outp plates are on the left and
the outn plates on the right, and every pull-down, tie NMOS and tie rppd has
its mirror image. Above the switch each side holds its plate tie, with the
NMOS beside the axis, the rppd further out and a via stack that takes the
tank node down from the MIM's TopMetal1.

1.6.3 Tank wiring
~~~~~~~~~~~~~~~~~

The pair drains reach TopMetal1 collector bars at x = +-42 um through Metal3
straps and Metal4 gate buses, with a via stack only where a strap or bus
lands. TopMetal1 straps join the collectors and the bank's top plates to
TopMetal2 spines 8 um wide on the outer edges, which end in the coil pads.
The bottom plates of a bit are joined on Metal5 and reach the switch on
Metal3.

The first complete layout loaded each tank node with 428 fF of wiring
capacitance in Magic's extraction, where the schematic had estimated 60 fF.
Most of it was the sidewall coupling between the full-height Metal1 and
Metal2 source and drain columns at minimum spacing. The layout was changed
as follows to reduce it.

- The columns of both pairs and of the bank switches carry no Metal2. They
  reach the Metal3 straps through via stacks.
- The switches are contacted over half of their 3 um fingers. Their columns
  alternate between the two plates of a unit, and in the off state the
  coupling between the plates adds to the tank.
- The outp and outn gate buses of each pair are 2 um apart.
- The spines are TopMetal2 alone and 8 um wide, and the collectors carry only
  TopMetal1 between their via stacks.

The table gives coverage_high after each step (`signoff sim` of the coverage
bench on the extracted core, at tt and at the fast corner with high MIM).

==========================================  ============  ================
Layout                                      tt            ff_cold_highcap
==========================================  ============  ================
Metal2 on the columns                       2.6434 GHz    not run
columns on Metal1, gate buses 2 um apart    2.6959 GHz    2.5918 GHz
TopMetal2 spines, TopMetal1 collectors      not run       2.5985 GHz
switch contacted over half its fingers      2.7162 GHz    2.6110 GHz
==========================================  ============  ================

1.6.4 Extraction
~~~~~~~~~~~~~~~~

Magic extracts capacitance only, and cannot extract sg13_hv_svaricap.
layout/core_extract.py writes the netlist that the drawn core is simulated
with (build/layout/vco_core.extracted.spice). It keeps Magic's devices and
wiring capacitance, drops the small PMOS devices that Magic reads in each
varactor cell, and puts the schematic's varactors back on the core's
nets. Three corrections are made, each for a stated reason.

The drawn core, its plot and its extraction are file targets of the
Makefile. They are made again only when one of their inputs changes: the
layout scripts and helpers, the extraction scripts, the two schematics that
core_extract.py reads, the kit overlay and the Python environment. A bench
on an unchanged layout therefore starts at once. The planted fault
bank_plate_open patches layout/vco_core.tcl in signoff's copy of the tree,
and its build, ``make layout-draw``, draws and extracts the patched core
again, because the patched file is newer than the copied outputs.

Varactor cells
   Magic finds the following capacitance inside one varactor cell extracted
   alone: 9.98 fF between the gates, 9.73 fF and 9.64 fF from each gate to
   the well, and 1.8 fF from each gate to the substrate pickups. The
   gate-to-gate part is the interleaved Metal1 of the gate fingers (it
   vanishes with Metal1 removed), and the gate-to-well part is the gate poly
   and its Metal1 over the well (7.88 fF without Metal1). The kit's model
   holds both. It couples the gates through ck_g12, 15.7 fF a cell at w
   9.74 um and Nx 10 with 41 Ohm in series, and its MOSVAR part carries the
   gate fringe to the well (cfrl, cfrw). The kit's LVS deck takes the n-well
   of the cell, grown by 1 um, as one device. The cell's own capacitance is
   therefore taken off the core's once a varactor, 165.1 fF in all with five
   cells (132.1 fF with the four of section 1.6.9). Kept, it moved
   coverage_high at ff_cold_highcap from 2.6110 GHz to 2.5640 GHz, under the
   2.60 GHz limit.

Junction areas
   Magic splits every finger into a device of its own, puts the diffusion of
   a net on one of them and writes as=0 on the others. The kit's MOS
   subcircuit replaces as=0 by its own default, so the areas count twice, and
   Magic also counted the varactor cells' active area (220 um2) as drain
   area of outp. The fingers are merged back into one device a set of nets
   with ng set, and the kit computes the junction areas from w and ng as in
   the schematic. The tank drains are shared columns in the layout, as the
   formula assumes.

Resistor bodies
   Magic gives the body of each rppd a node of its own, connected only
   through capacitors. The rppd model holds the body's capacitance to the
   substrate, so the capacitance on those nodes is dropped (29.8 fF in the
   core of the table below, 7.1 fF in the present core).

The wiring capacitance of the two tank nodes is given below (Magic's netlist
of the core, and the extracted netlist after the corrections).

=========================  ==============  ==============
Capacitance of outp        Magic           extracted
=========================  ==============  ==============
to VSS                     105.8 fF        96.8 fF
to tail                    68.8 fF         68.8 fF
to outn                    85.2 fF         35.3 fF
to vtune                   54.6 fF         5.9 fF
to the bank plates         11.0 fF         11.0 fF
total                      326.2 fF        218.6 fF
total of outn              322.4 fF        215.1 fF
core, all nets             1158.0 fF       953.0 fF
=========================  ==============  ==============

In the off state the plates of a unit couple through the switch columns by
18.8 fF (bit 2), 9.5 fF (bit 1) and 4.9 fF (bit 0). The table is that of the
bank with 14 um squares and five varactor cells. The core of attempt 3 in
section 1.6.9 carried 212.1 fF on outp and 214.5 fF on outn after the
corrections, and 975.1 fF on all nets. The present core, with the plate ties
of section 1.1, carries 223.7 fF on outp and 223.6 fF on outn (34.1 fF of it
between them) and 882.0 fF on all nets.

1.6.5 Results
~~~~~~~~~~~~~

Sign-off of the drawn core (`signoff run signoff/vco_core.toml`) gives zero
DRC errors, an LVS match of 69 devices and 11 ports (75 with the bias line of
the bank on vb, 74 with the four varactor cells of section 1.6.9, 56 with the
plate ties of section 1.1), and the own
row core_amplitude on the extracted netlist given below. These figures and the band shifts below were made with
the 1.923 nH coil and the first timed pull-up pair; chapter 5 gives the core
of its CI run with the 1.867 nH coil (core_amplitude 670.9 mV at tt,
565.5 mV at ss_hot, 791.7 mV at ff_cold), and section 1.6.9 the present core.
``make layout`` on the core of chapter 5, run in the clone of its CI run,
gave band shifts from -2.06% (band 7, vtune 0 V) to -4.38% (band
0, vtune VDD) and a swing at tt of 670.9 mV extracted against 678.9 mV on the
schematic.

=========  =================  ====================
Corner     extracted          schematic, estimate
=========  =================  ====================
tt         665.1 mV           670.7 mV
ss_hot     558.6 mV           562.5 mV
ff_cold    786.7 mV           798.5 mV
=========  =================  ====================

`make layout-resim` runs the coverage and swing benches at tt on the
armtank configuration with the extracted core and with the schematic (no
wire loads). The extracted core covers 2.1167 GHz to 2.7162 GHz against
2.1612 GHz to 2.8400 GHz, with 665.1 mV of swing against 673.0 mV. The shift
of each band end is given below (layout/band_shift.py).

======  ============  ============
Band    vtune 0 V     vtune VDD
======  ============  ============
0       -3.69%        -4.36%
1       -3.38%        -3.97%
2       -3.13%        -3.66%
3       -2.85%        -3.32%
4       -2.69%        -3.11%
5       -2.46%        -2.84%
6       -2.26%        -2.60%
7       -2.06%        -2.36%
======  ============  ============

1.6.6 Design failures met
~~~~~~~~~~~~~~~~~~~~~~~~~

Tank wiring capacitance
   Cause: full-height Metal1 and Metal2 columns at minimum spacing in the
   pairs and switches, and wide TopMetal1 and TopMetal2 spines, put 428 fF
   on each tank node, and band 0 at tt fell 6.9% under the schematic. Fix:
   the changes of section 1.6.3, which leave 218.6 fF and a fall of 4.4%.

Junction areas of the extraction
   Cause: Magic's per-net diffusion on one finger with as=0 on the others,
   which the kit's subcircuit replaces by a default. Fix: fingers merged in
   core_extract.py, areas from the kit's formula.

Varactor capacitance counted twice
   Cause: Magic extracts the inside of the varactor cell, which the kit's
   model already holds. Fix: the standalone cell's capacitance is taken off
   once a varactor.

rppd without EXTBlock
   Cause: Magic's rppd generator writes no EXTBlock (111/0). Fix:
   layout/extblock.py adds it over the resistor poly with 0.18 um of
   enclosure (SG13G2 Layout Rules, section Rppd).

Generator cells against the DRC deck
   Cause: the kit's NMOS of 2 um fingers at 1 um with joined gate contacts
   brings the gate strip within 0.15 um of the outer columns' Metal2, and the
   0.5 um NMOS at 0.13 um brings the column Metal2 within 0.12 um of the gate
   contact (M2.b). Fix: separate gate contacts joined on Metal3 for the
   first, no Metal2 on the columns of the second. Gate stubs are placed on
   the fingers, where the gate strip carries its Metal2 tabs.

Dummies in LVS
   Cause: dummies with their gate on the mirror's gate net were reported as
   extra devices, since only devices with all terminals on one net are
   dropped. Fix: the dummies' gates are tied to their rail.

Silent script errors
   Cause: Magic reports a Tcl error without an exit status. Fix: the layout
   targets delete their outputs first and check that they were written.

1.6.7 Own rule measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~

Two rules of the SG13G2 Layout Rules are also measured on the core's GDS by
layout/layout_rules.py (``make layout-rules``, part of ``make check``), which
takes its layer numbers from the kit's layer map. For LU.b (section 7.2), N+
is Activ not covered by pSD or nSD:block, and a substrate tie is Activ under
pSD, both outside NWell and PWell:block. The ties are grown by a 128-sided
circle, and the worst distance from any point of N+ to a tie is found by
bisection to 1 nm. For the wide-line spacing, the wide parts of a metal are
found by shrinking it by half the width limit and growing it back, and the
space from a wide part to any metal of the same layer is measured over
parallel runs longer than the run limit. Any violation makes the script fail.

The checks, their limits and the figures of the present core are given below.

=========================  ==================  ==========  =========  ========  ==========
Rule                       Layers              Wider than  Run above  Limit     Core
=========================  ==================  ==========  =========  ========  ==========
LU.b                       Activ, pSD, NWell   \-          \-         20 um     12.13 um
M1 wide space              Metal1              0.30 um     1 um       0.22 um   0.32 um
Mn wide space              Metal2 to Metal5    0.39 um     1 um       0.24 um   0.30 um
Mn very wide space         Metal1 to Metal5    10 um       10 um      0.60 um   1.00 um
TM2 wide space             TopMetal2           5 um        50 um      5 um      none
=========================  ==================  ==========  =========  ========  ==========

The Metal2 figure is the least of Metal2 to Metal5 (Metal2 has no space
within 2.4 um of a wide line), and no TopMetal2 line of the core runs beside
another within 50 um.

1.6.8 Tank centre after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn tank carries 218.6 fF a node against the 60 fF of the estimate,
and the coverage bench on the extracted core with the 1.923 nH coil gave the
spans below (`signoff sim` of the coverage bench).

=================  ====================  ====================
Corner             extracted             schematic, estimate
=================  ====================  ====================
tt                 2.1167 to 2.7162 GHz  2.1387 to 2.7962 GHz
ff_cold            2.0829 to 2.6120 GHz  2.1008 to 2.6865 GHz
ff_cold_highcap    2.0239 to 2.6110 GHz  2.0402 to 2.6860 GHz
ss_hot_lowcap      2.1966 to 2.7973 GHz  2.2247 to 2.8852 GHz
=================  ====================  ====================

coverage_high kept only 0.4% of margin at the fast corners, while
coverage_low kept 3.7% at ss_hot_lowcap. The range was centred again by
lowering the coil target from 2.0 nH to 1.87 nH (``make coil L=1.87n Q=10
F=2.4G``, 1.867 nH and Q 10.18 at 2.4 GHz, 230.95 um outer diameter), which
raises every band by about 1.5%. On the extracted core, `make sim
BENCH=coverage` then read 2.6491 GHz at ff_cold_highcap (1.9% above 2.60 GHz)
and 2.2289 GHz at ss_hot_lowcap (2.2% below 2.28 GHz). The two margins add to
4.1%, so no coil can give both ends 2%. The coil synthesis offers 1.849 nH
and 1.867 nH near the centre, and 1.867 nH gives the larger of the two least
margins.

1.6.9 Coverage margin
~~~~~~~~~~~~~~~~~~~~~

With the bank on vb and 14 um squares the extracted core kept 1.57% at the
high end (2.6407 GHz at ff_cold_highcap) and 2.24% at the low end
(2.2289 GHz at ss_hot_lowcap) against 2.28 GHz to 2.60 GHz. The corners move
the band edges apart, so both margins reach 3% only when the tuning ratio at
ff_cold_highcap (band 0 at vtune = VDD over band 7 at 0 V, 2.6407 GHz over
2.0532 GHz, 1.286) rises to about 1.314. With the 1.867 nH coil the two ends
give 1.95 pF and 3.22 pF differential.

The levers were first sized from the extraction. The tank wiring adds about
127 fF differential (183 fF a node to AC ground and 35 fF between outp and
outn, section 1.6.4), and taking all of it away would raise the ratio by only
1.4%, because it loads both ends alike. The off-state coupling between a
unit's plates adds about 28 fF to the high end alone through the MIMs, worth
0.7% if it were removed entirely. A tenth of the pairs' 789 fF would be worth
0.9%, at the cost of the loop gain at ss_hot, which is already under its
target (section 1.5). None of these can close a 2.2% gap, so the bank was
enlarged with its switch, which moves the low end more than the high end,
and the range was then centred again.

Each attempt below was drawn, extracted (``make layout-draw``, DRC and LVS
clean) and run with ``signoff sim signoff/armtank.toml coverage --corner
ff_cold_highcap,ss_hot_lowcap -j 2`` and, where given, the swing bench at
ss_hot. Margins are taken against the limits.

=======  ==================================  =========  ================  ================  ==========
Attempt  Change                              Coil       high, ff_cold     low, ss_hot       swing,
                                                        _highcap          _lowcap           ss_hot
=======  ==================================  =========  ================  ================  ==========
0        bank on vb, MIM 14 x 14 um,         1.867 nH   2.6407 GHz,       2.2289 GHz,       565.5 mV
         switch 48 um a unit, 5 varactors               1.57%             2.24%
1        MIM 16 x 14 um, switch 55.2 um      1.763 nH   2.7098 GHz,       2.2434 GHz,       not run
         a unit                                         4.22%             1.61%
2        MIM 17 x 14 um, switch 58.24 um     1.796 nH   2.6881 GHz,       2.2010 GHz,       512.6 mV
         a unit                                         3.39%             3.47%
3        MIM 18 x 14 um, switch 61.76 um     1.867 nH   2.6896 GHz,       2.1988 GHz,       539.3 mV
         a unit, 4 varactors                            3.45%             3.56%
=======  ==================================  =========  ================  ================  ==========

The switch grows with the plates (finger width 3 um to 3.86 um), so the
on-state Q of the bank is kept. The plates grow in x only, at a pitch of
20 um, because the rows of the array keep their 16 um pitch. Attempt 1 raised
the tuning ratio to 1.311 with a coil that put the range too high. Attempt 2
gives 1.324 and is centred by a new coil (target 1.74n, 1.796 nH, Q 9.83 at
2.4 GHz), but the lower inductance and Q cost 9% of the swing at ss_hot.
Attempt 3 keeps the 1.867 nH coil and centres the range with one varactor
cell fewer, which takes capacitance off both ends alike, and with 18 um
plates that keep the low end. It gives a ratio of 1.332 at ff_cold_highcap,
the best least margin of the four and 539.3 mV of swing. Its plates, switches
and varactor row are those of the present core, in which the plate ties of
section 1.1 replaced the bias line.

The core of attempt 3 was then run at every corner that signoff/armtank.toml
held at the time (``signoff sim signoff/armtank.toml coverage band_step
--corner ... -j 3``, extracted core, 2026-12-25). Every corner keeps 3% at
both ends, as given below. A band step is at most 0.56 of the varactor span
(ss_hot), so adjacent bands overlap at every corner.

=================  ==========  ==========  ==========  ==========  ==============
Corner             low_ghz     margin      high_ghz    margin      band_step
=================  ==========  ==========  ==========  ==========  ==============
tt                 2.1143      7.27%       2.8034      7.82%       7.25 ns
ss_hot             2.1074      7.57%       2.8886      11.10%      6.12 ns
ss_cold            2.0913      8.28%       2.8172      8.35%       8.60 ns
ff_cold            2.0940      8.16%       2.6921      3.54%       8.77 ns
ss_hot_lowcap      2.1988      3.56%       2.8923      11.24%      6.28 ns
ss_cold_lowcap     2.1740      4.65%       2.8206      8.48%       8.25 ns
ff_cold_highcap    2.0194      11.43%      2.6896      3.45%       9.02 ns
ss_cold_fastpass   2.1744      4.63%       2.8213      8.51%       8.25 ns
=================  ==========  ==========  ==========  ==========  ==============

The band_step figure is the slower of the two directions. The swing bench
read 539.3 mV at ss_hot (band 7 at vtune 0 V, limit 400 mV) and the startup
bench 10.41 ns at ss_cold (limit 50 ns). The larger plates follow the tank a
little more closely, and a probe deck outside the benches (band 0, vtune =
VDD, 20 ns from start-up) read 1.453 V at
ff_cold_highcap (bit-2 switch VDB), 1.440 V at ff_cold and 1.301 V at
ss_cold on the extracted core, with the lowest plate trough 0.340 V (bit 0,
ss_cold). At ff_cold_highcap the bit-0 switch sees VGS and VGD from -1.404 V
to -0.460 V, VGB within 0.022 V of zero, VDS within +-0.875 V, and VDB and
VSB from 0.479 V to 1.410 V. The bank alone (.ac at 2.6 GHz, schematic, tt,
ss_hot, ff_cold) gives 118.8 fF with every unit off at tt, Q 101.4, 143.3
and 70.3 with every unit off, and Q 31.3, 22.6 and 41.1 with every unit on,
against 30.9, 22.2 and 40.7 for the 14 um squares.

``make layout`` on the core of attempt 3 (2026-12-25) gave zero DRC errors, an
LVS match of 74 devices and 11 ports, the planted bank_plate_open fault
caught by LVS, core_amplitude 654.8 mV at tt, 539.3 mV at ss_hot and
781.1 mV at ff_cold, LU.b at 13.91 um and no wide-line spacing violation.
Its resimulation at tt read a swing of 654.8 mV extracted against 661.2 mV
on the schematic, and band shifts from -1.96% (band 7, vtune 0 V) to -4.73%
(band 0, vtune VDD).

The other rows that the bank and the varactor touch were run once on the
core of attempt 3 with `signoff sim` (commit fb2d0e1, 2026-12-25), still with
the former div4 load of 27 flop clock pins (section 2.3). divide_core gave
0 failures at
every corner of signoff/armtank.toml. The whole bench at tt read 2.4381 GHz
at the centre code (function_typical, 2.28 GHz to 2.60 GHz) and a count
error of 0.096 (limit 2). The power bench at tt read 5.215 mW (analog
4.917 mW, counter 0.298 mW, limit 8.4 mW), 0.048 mW over the same load
before the bias line, which drew 41 uA. The plate ties draw no DC current
(section 1.4.1). Chapter 5 gives the rows of the CI run on the core of
attempt 3 with the present load.

The present core keeps the plates, switches and varactor row of attempt 3
and replaces the bias line, hold pull-ups and chargers by the plate ties of
section 1.1. ``make layout LAYOUT_JOBS=1`` on it (commit 594e362,
2026-12-26 05:54 UTC to 06:01 UTC, one simulation at a time) gave zero DRC
errors, an LVS match of 56 devices and 11 ports, the planted bank_plate_open
fault caught by LVS, core_amplitude 654.3 mV at tt, 538.6 mV at ss_hot and
780.6 mV at ff_cold, LU.b at 12.13 um and no wide-line spacing violation.
Its resimulation at tt read a swing of 654.3 mV extracted against 661.3 mV
on the schematic, coverage from 2.1116 GHz to 2.8002 GHz on the extracted
core (2.1143 GHz to 2.8034 GHz for attempt 3), and band shifts from -2.04%
(band 7, vtune 0 V) to -4.67% (band 0, vtune VDD).


2 Prescaler chain
=================

2.1 Design
----------

The prescaler chain turns the tank signal into div4, a rail-to-rail clock at a
quarter of the tank frequency. The tank nodes reach the first divide-by-two
stage through 256 fF cap_cmim couplings, because the tank common mode (about
0.5 to 0.6 V) is too low for the NMOS clock pairs. The clock gates are biased
to vcm through 10 kOhm rppd resistors. The second stage is AC-coupled to the
first in the same way, since a DC-coupled clock pair would share the data
pair's common mode and sit in triode at 1.14 V. Each stage is a master and a
slave cml_latch in a ring with one inversion. The second stage drives
cml_to_cmos, an NMOS differential amplifier with a PMOS mirror load followed
by three inverters, which drives the counter's clock input.

Each latch runs from a 250 uA tail mirrored from ipre (ten 2 um fingers
against two in the reference) into 2.65 kOhm rppd loads. The holding pair is
sized so that the ring runs free when no input is applied, and the input
locks it. In a transient with no input, the stage-1 output ran free at
1.13 GHz (ss_cold) to 1.36 GHz (ff_cold), which centres the locking range on
the 1.5 to 2.9 GHz input band.

vcm comes from an rppd divider whose foot is a diode-connected NMOS at the
clock-pair current density, so vcm follows the clock-pair gate-source voltage
over the corners. This keeps the latch tails between 0.18 V (ss_cold) and
0.29 V (ff_cold) of drain voltage with a 2.9 GHz input.

While en is low the divider is open at both ends. A PMOS switch at its top,
gated by the inverted enable, takes it off VDD, and a least-width NMOS on the
same gate holds vcm at VSS. The clock gates therefore wait at VSS, and after
an enable edge they rise through their bias resistors to the running level
without passing it (section 2.5). The disabled bias block draws only
leakage. XRtop is 1 um shorter than it was without the switch, which takes up
the switch's on-resistance and keeps the running vcm. The devices of
prescaler_bias are listed below.

======  ==============================  ==============================================
Device  Size                            Function
======  ==============================  ==============================================
XMip    PMOS 0.5 um / 0.13 um           enable inverter, drives enb
XMin    NMOS 0.3 um / 0.13 um           enable inverter
XMref   NMOS 4 um / 0.5 um, 2 fingers   tail reference diode on ipre
XRflt   rppd 0.5 um x 9.5 um            5 kOhm filter from ipre to vbn
XMoff   NMOS 1 um / 0.13 um             holds vbn at VSS while disabled
XMtop   PMOS 4 um / 0.13 um, 2 fingers  opens the vcm divider at VDD while disabled
XRtop   rppd 0.5 um x 17.6 um           divider top, 9.1 kOhm at tt
XRbot   rppd 0.5 um x 12.3 um           divider foot, 6.4 kOhm at tt
XMrep   NMOS 2 um / 0.13 um             replica diode at the clock-pair current density
XMcms   NMOS 4 um / 0.13 um             opens the replica foot while disabled
XMpark  NMOS 0.5 um / 0.13 um           holds vcm at VSS while disabled
======  ==============================  ==============================================

The sizing deck ``benches/sizing/vcm_bias.sp`` takes the operating point of
prescaler_bias alone, with ipre from a 50 uA source, with en high and with en
low (``signoff sim benches/sizing/sizing.toml vcm_bias --corner C``, commit
5d0e6e8, 2026-12-26 06:22 UTC). The running vcm without the switch comes
from the same deck on the netlist of commit 95edf65 (2026-12-26 06:10 UTC).
The supply current excludes the 50 uA of ipre.

=============================  ==========  ==========  ==========  ==========
Figure                         tt          ss_hot      ss_cold     ff_cold
=============================  ==========  ==========  ==========  ==========
vcm, en high                   0.838 V     0.816 V     0.848 V     0.863 V
vcm, en high, no switch        0.838 V     0.818 V     0.849 V     0.861 V
divider current                37.8 uA     30.2 uA     27.9 uA     46.9 uA
switch on-resistance           498 Ohm     658 Ohm     571 Ohm     347 Ohm
XRtop                          9.08 kOhm   10.07 kOhm  9.89 kOhm   8.12 kOhm
vcm, en low                    0.000 V     0.000 V     0.000 V     0.000 V
supply current, en low         0.22 nA     0.25 nA     0.006 nA    0.22 nA
=============================  ==========  ==========  ==========  ==========

vcm moves by at most 2.4 mV against the divider without the switch. Before
the switch, vcm sat at VDD with en low and the block drew 0.18 nA at tt.

2.2 Ports
---------

The blocks and their ports are listed below. Every block is a hand-written
subcircuit on sg13_lv devices, rppd and cap_cmim.

=================  =====================================  ===========================================
Block              Ports                                  Content
=================  =====================================  ===========================================
prescaler_bias     ipre en vbn vcm VDD VSS                NMOS reference for ipre, RC to vbn,
                                                          replica-footed vcm divider with a
                                                          supply switch, vcm pull-down, enable
cml_latch          dp dn cp cn qp qn vbn VDD VSS          CML D latch, rppd loads, tail from vbn
prescaler          inp inn vcm vbn outp outn VDD VSS      input coupling, two stages, wire loads
cml_to_cmos        inp inn en out VDD VSS                 amplifier to single end, three inverters,
                                                          own tail bias, enable
div4_load          in VDD VSS                             testbench model of the counter clock input
=================  =====================================  ===========================================

With en low, vbn and vcm are held at VSS, the vcm divider and the converter
bias are open, the amplifier output is parked high and div4 is held low. In a
transient with en low, the chain drew about 0.1 uA from VDD at ss_hot.

2.3 Counter clock load
----------------------

div4_load (``benches/div4_load.spice``) holds the clock pins that the
synthesized counter puts on clk_div, and the clk_div wire. The counter of
``make counter`` (``build/counter/freq_counter.json``) has three flops on
clk_div, count bit 0 and the two gate synchroniser flops, all
sg13g2_dfrbpq_1. Each pin is a 2.770 fF capacitor, the CLK capacitance in
the typical Liberty file sg13g2_stdcell_typ_1p20V_25C.lib (1.20 V, 25 C).
The slow and fast Liberty files give 2.587 fF and 2.993 fF. The clk_upper
inverter is driven by count bit 0, not by clk_div, so it does not load div4.
``tests/test_div4_load.py`` compares the load's cell table with the
synthesized netlist and the Liberty file, so a change of the counter that
moves a cell on or off clk_div fails ``make test``.

The wire is 15 fF. The routed counter of ``make counter-flow`` has 13.2 fF of
wiring from its clk_div pin to the three flops in its final SPEF (4.9 fF on
the pin's net up to the clock-tree root, 4.6 fF and 3.8 fF on the tree's
nets), which is rounded up. The route from cml_to_cmos to the counter's pin
is drawn only when the macro is assembled. In that routed counter the tree
puts a single sg13g2_buf_4 on clk_div, so div4 sees less there than the
three flops of the synthesized netlist. The load of 23.3 fF follows the
synthesized netlist, which the power bench's counter run also simulates.

The earlier load held a sg13g2_buf_8 as a clock root and 27 flop pins
(75.6 fF), from the counter before its redesign (chapter 4).

2.4 Results
-----------

The figures below are from the schematic, with the divide_drive testbench: a
200 mV peak differential drive at a 0.55 V common mode through 100 Ohm on each
side, ipre from a 50 uA source, en raised with an 80 ps edge, and div4 into
div4_load. The deck keeps ten div4 periods after 24 ns for each input
frequency, and benches/divide_drive.py averages the div4 frequency over them.
A frequency fails when fewer than eight whole periods are seen, when the
average is more than 0.2% from the input frequency over four, or when div4
does not reach 20% and 80% of the supply. The edge figure is the slowest
20% to 80% edge in the window.

==================================  ================  =================  ========================
Figure                              ss_hot, 10 seeds  ss_cold, 10 seeds  tt and ff_cold, nominal
==================================  ================  =================  ========================
divide_drive.failures               0                 0                  0 and 0
div4 frequency error, worst         0.003%            0.002%             below 0.001%
divide_drive.edge_ns (20% to 80%)   0.057 ns          0.052 ns           0.042 ns and 0.033 ns
==================================  ================  =================  ========================

The specification's limit for the div4 edge is 0.35 ns at every corner. The
table comes from an earlier run whose commit is not recorded. The CI run of
section 5 (commit 7fead2b) read a slowest edge of 0.032 ns at ss_hot and
0.030 ns at ss_cold over its ten samples each. The same testbench with the drive halved to 100 mV peak differential also divided
at every frequency, at ss_hot and ss_cold with 10 seeds and, without
mismatch, at three crossings (ff at 1.14 V and 85 C with best-case passives,
ss at 1.14 V and -40 C with best-case passives, ff_cold with worst-case
passives). The full drive passed at the same crossings, and at tt and
ff_cold with 10 seeds.

The supply currents at tt and 1.2 V, with the input at 2.55 GHz, are given
below against the budget of the Armtank architecture, section 4.4.

=======================  ===============  =========
Block                    Measured         Budget
=======================  ===============  =========
prescaler_bias           0.038 mA         0.10 mA
prescaler, both stages   0.89 mA          1.30 mA
cml_to_cmos with load    0.30 mA          0.50 mA
=======================  ===============  =========

The 50 uA of ipre is delivered by the core's tail mirror and is not in the
prescaler_bias figure. With it, the bias block takes 0.088 mA.

An .ac run of the operating chain at 2.4 GHz (tt) read 38.5 fF on each input
under differential drive, or 19 fF differential, against about 20 fF in the
Armtank architecture, section 4.1.

The division after an enable was read from the raw files of the stress
bench (section 1.4.1, extracted core, band 0, vtune = VDD), with vcm parked
at VSS (commit 5d0e6e8, 2026-12-26 06:16 UTC) and with vcm at VDD while
disabled (commit 95edf65, 06:09 UTC). The times below run from the en edge,
and each column names the corner and the level at which vcm waits while
disabled. The tank swing and vbn are taken at 90% of their level over 20 ns
to 25 ns of the run. The division is taken as proper from the first div4
rising edge after which every div4 period is within 3% of four tank periods.

=============================  ============  ============  ============  ============
Time after the en edge         tt, VDD       tt, VSS       ss_cold, VDD  ss_cold, VSS
=============================  ============  ============  ============  ============
tank swing at 90%              5.8 ns        5.8 ns        6.2 ns        6.0 ns
vbn at 90%                     8.3 ns        7.6 ns        8.7 ns        7.9 ns
first divided div4 edge        10.5 ns       10.1 ns       11.6 ns       12.7 ns
div4 periods within 3%         10.5 ns       11.6 ns       11.6 ns       12.7 ns
=============================  ============  ============  ============  ============

With either start the latches wait for their tails, because ipre comes from
the core's tail mirror and settles with it. The gates that rise from VSS cost
the second stage about 1.1 ns at ss_cold, where its clock gates come up last.
The counter's gate opens 50 ns to 100 ns after test_en, so with test_en
raised together with en neither start reaches a count.

The sizing deck ``benches/sizing/vcm_settle.sp`` runs the chain from the
divide_drive drive at 2.55 GHz through an en edge at 0.5 ns and reads how
vcm approaches its level over the last 5 ns of an 80 ns run
(``signoff sim benches/sizing/sizing.toml vcm_settle --corner C``, commit
2c70108, 2026-12-26 06:40 UTC, and the same deck on the netlist of commit
95edf65, 06:40 UTC). The figures below run from the en edge.

==============================  ==============  ==============  ==============  ==============
Figure                          tt              ss_hot          ss_cold         ff_cold
==============================  ==============  ==============  ==============  ==============
vcm settled                     0.838 V         0.816 V         0.848 V         0.863 V
vcm at 24 ns, from VSS          0.812 V         0.763 V         0.794 V         0.853 V
vcm at 24 ns, from VDD          0.838 V         0.819 V         0.848 V         0.860 V
within 10 mV, from VSS          30.6 ns         38.9 ns         38.2 ns         24.1 ns
within 10 mV, from VDD          14.0 ns         15.6 ns         11.7 ns         12.1 ns
==============================  ==============  ==============  ==============  ==============

From VDD the replica diode conducts hard and pulls vcm to within 50 mV in
about 6 ns. From VSS the diode carries little current until vcm nears its
level, so the coupling capacitors charge mostly through XRtop, and vcm
settles two to three times more slowly. divide_drive reads its periods from
24 ns, when vcm is still up to 53 mV low at ss_hot, and it divides without
failure at both of its corners (the table below).

The rows that the change can move were run once more, one bench at one
corner (``signoff sim signoff/armtank.toml BENCH --corner C``), on commit
5d0e6e8 (2026-12-26 06:15 UTC to 06:26 UTC) and on the netlist of commit
95edf65 (06:26 UTC to 06:36 UTC). divide_drive ran its 10 mismatch samples
a corner, and the benches with a core ran it extracted. The last two columns
name the level at which vcm waits while disabled.

==========================  ========  ============  ============
Row, figure                 Corner    from VDD      from VSS
==========================  ========  ============  ============
divide_core, failures       tt        0             0
divide_core, failures       ss_cold   0             0
divide_core, failures       ss_hot    not run       0
divide_drive, failures      ss_hot    0             0
divide_drive, failures      ss_cold   0             0
divide_drive, edge_ns       ss_hot    0.0325 ns     0.0325 ns
divide_drive, edge_ns       ss_cold   0.0301 ns     0.0305 ns
function_typical            tt        2.4346 GHz    2.4346 GHz
count, count_error          tt        0.731         0.731
startup, time_ns            ss_cold   10.42 ns      10.41 ns
power, total                tt        5.047 mW      5.047 mW
==========================  ========  ============  ============

One divide_drive run (one seed, five frequencies) took 0.20 CPU minutes at
ss_hot and at ss_cold, so the row costs about 4 CPU minutes for both corners
with 10 seeds.

2.5 Design failures met
-----------------------

Stuck first cut
  With 1.1 kOhm loads and a 5 um holding pair, the chain did not divide at
  2.2 GHz from 200 mV at tt. Both latch outputs sat at the balanced point,
  because the holding-pair loop gain at a balanced clock was below one and the
  symmetric state was stable. The holding pair was widened to 10 um and the
  loads raised, so the ring runs free and the input locks it.

Free-running rate too high
  With 1.6 kOhm loads, stage 1 ran free at 1.71 to 1.98 GHz, and at 1.5 GHz
  a 100 mV peak differential drive no longer locked it at the slow corners
  and ff_cold. Loads of 2.1 kOhm fixed it, until the vcm change below raised
  the latch current and the 1.5 GHz point failed again with that drive at tt
  and ss_hot. The loads were then raised to 2.65 kOhm and the tails lowered
  from 325 to 250 uA, which moved the free-running rate to 1.13 to 1.36 GHz
  and cut the prescaler current.

Tail in triode at ss_cold
  A plain divider at 0.64 VDD put vcm at 0.75 V at the slow corners and left
  the tails with 0.10 V at ss_cold, so the prescaler current fell by a sixth
  against tt. A diode-connected NMOS at the divider's foot now makes vcm
  follow the clock-pair gate-source voltage.

Clock gates over their running level after an enable
  With en low the vcm divider drew no current and left vcm at VDD, so the
  AC-coupled clock gates waited at VDD and came down to their running level
  through the 10 kOhm bias resistors over some 20 ns. The tank reaches nearly
  its final swing 5.5 ns to 7 ns after the en edge, while the gates were still
  about 0.3 V high. The first stage's clock pairs then reached 1.620 V gate to
  bulk at ss_cold on the extracted core and 1.643 V at ff_cold on the
  schematic, over the stress row's 1.6 V. A PMOS switch now takes the divider
  off VDD and a least-width NMOS holds vcm at VSS while en is low, so the
  gates rise to their running level from below. The clock pairs' worst over
  the en rise is now 1.320 V at ss_cold (extracted) and 1.420 V at ff_cold
  (schematic), the disabled bias block still draws only leakage, and XRtop
  was shortened to keep the running vcm. From VSS, vcm settles more slowly
  than it did from VDD (section 2.4).

2.6 Planted fault
-----------------

The fault prescaler_clock_phase (``tests/faults/prescaler_clock_phase.patch``)
clocks the slave latch of the second stage with the master's phase, a slip in
the order of the clock pins. Both latches are then transparent in the same
half period. A divide_drive run at ss_hot on the patched copy (signoff sim,
no mismatch) read 4 failures of 5 frequencies, and signoff's faults check
reruns the divide_drive row on a patched copy in every CI run.

2.7 Open items
--------------

- The converter's tail comes from its own resistor reference, so its static
  current varies from about 60 uA (ss_cold) to 210 uA (ff_cold). The div4
  edges stay below 0.06 ns, but the current depends on process.
- The input capacitance is a small-signal figure at the balanced operating
  point. The large-signal load on the tank is seen only in divide_core.
- No layout exists, and the wire loads in prescaler.spice are estimates.
- The div4 edge has not yet been measured in the whole testbench at ss_hot
  (band 0, vtune at VDD).
- vcm settles within 10 mV of its level 24 ns (ff_cold) to 39 ns (ss_hot)
  after an enable edge, against 12 ns to 16 ns when it started from VDD
  (section 2.4), so the latch tails run with less headroom over that time.
  A faster charge path that stops short of the running level would shorten
  it.


3 Coil synthesis
================

3.1 Design
----------

The tank inductor is an octagonal spiral on TopMetal2 with one underpass on
TopMetal1. It is placed outside the drawn core and enters the circuit as the
lumped pi model in ``spice/coil.spice``, which the synthesis writes. The
synthesis is run as follows (the ``make coil`` target calls the same line).

.. code-block:: sh

   build/venv/bin/python -m coil L=1.87n Q=10 F=2.4G --out spice/coil.spice

The target was 2.0 nH until the drawn core's wiring capacitance was known
(section 1.6.8). The figures below that name the 1.923 nH coil are from the
run ``L=2.0n Q=10 F=2.4G``, which the tests still make.

The file header names the command without its output path, written as
``--out FILE``, so that a copy rebuilt elsewhere is identical to the committed
file. The subcircuit has three ports, listed below.

======  ==============================================
Port    Function
======  ==============================================
p       tank node (outer end of the spiral)
n       tank node (underpass end)
VSS     substrate, reached through the substrate branch
======  ==============================================

The run above met the target in 8 generations of 40 (360 evaluations, seed
20240) in under a second. The table gives the geometry it chose and the model's
figures at 2.4 GHz and 27 C, beside those of the 2.0 nH target.

===============================  ==========  ==========
Figure                           L=1.87n     L=2.0n
===============================  ==========  ==========
outer diameter (across flats)    230.95 um   324.76 um
inner diameter                   114.39 um   267.30 um
turns                            2.875       1.750
width                            15.02 um    14.27 um
spacing                          8.06 um     5.00 um
L, n grounded                    1.867 nH    1.923 nH
Q, n grounded                    10.18       9.98
Q, n grounded, 85 C              8.40        8.23
Q from p to n, VSS floating      10.42       10.20
self-resonance, n grounded       27.6 GHz    27.6 GHz
Ls                               1.853 nH    1.908 nH
Rs                               2.611 Ohm   2.749 Ohm
Cp                               7.36 fF     7.36 fF
Cox, each side                   43.8 fF     41.3 fF
Rsub, each side                  3801 Ohm    3975 Ohm
Csub, each side                  13.9 fF     13.3 fF
===============================  ==========  ==========

Note that L lay 3.8% under the 2.0 nH target, because the search stops at
the first generation whose best geometry is inside the 4% tolerance. The tank
capacitance must be set from the L in ``spice/coil.spice``, not from 2.0 nH.

3.2 Method
----------

3.2.1 Geometry
~~~~~~~~~~~~~~

Every turn is a regular octagon that starts and ends at the middle of its
bottom side, where a short jog steps one pitch inwards. Turns come in
eighths, so a partial last turn ends at the middle of another side. The inner
end leaves through a TopMetal1 underpass, normal to its side, which ends one
pitch outside the outer turn. The underpass has the width of the spiral.

3.2.2 Inductance
~~~~~~~~~~~~~~~~

Ls is the Greenhouse sum over the straight segments (Modeling of Integrated
Inductors for RF Circuit Design, section 3.2). Each segment adds its
Greenhouse self inductance, and every ordered pair adds its signed mutual
inductance. Parallel pairs use Grover's closed form with an axial offset; pairs
on one layer take the geometric mean distance of two equal strips, and
collinear pairs take the limit of zero distance. Inclined pairs (45 and 135
degrees, and the underpass against the turns) use a Neumann integral between
centre filaments, with 16 Gauss points on each filament graded towards both
ends, so that pairs sharing a corner stay accurate to 0.02%. Perpendicular
pairs do not couple.

The sum is checked against the current-sheet expression with the octagonal
coefficients 1.07, 2.29, 0.00 and 0.19 (same work, Table 3.2) on every run,
and against the modified Wheeler expression (Table 3.1) in the tests. The
current sheet has no metal thickness, while 3 um of TopMetal2 lowers every
self term, so the sum reads a few percent low on the real stack. For the
known geometry of the tests it agrees within 1.2% at 1 um. The cross-check figures are given below
(spiral without underpass).

===================================  =========  ==========  =============  ==========
Geometry (outer, turns, w, s)        Metal      Greenhouse  Current sheet  Difference
===================================  =========  ==========  =============  ==========
200 um, 3, 10 um, 5 um               1 um       2.130 nH    2.156 nH       -1.2%
200 um, 3, 10 um, 5 um               3 um       2.080 nH    2.156 nH       -3.5%
324.76 um, 1.75, 14.27 um, 5 um      3 um       1.883 nH    1.928 nH       -2.3%
===================================  =========  ==========  =============  ==========

3.2.3 Losses and the pi model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model is the common pi model for silicon substrates (same work, section
2.2.2) with element values from the segmented model of section 3.1, summed
over the segments. Rs uses the skin-effect expression of equation 3.1 at the
design frequency (skin depth 1.87 um in TopMetal2 at 2.4 GHz, about twice the
DC resistance). Cp is the underpass overlap (equation 3.5) plus the side-wall
capacitance between neighbouring turns, weighted by the square of the voltage
between them, with the voltage taken proportional to path length. Cox is half
the metal area over the oxide on each side. Rsub and Csub follow equations
3.11 to 3.14.

Q and L are taken at p with n grounded: Q = Im(Z)/Re(Z) and L = Im(Z)/omega.
The self-resonance frequency is the first frequency at which Im(Z) falls
through zero. The Q from p to n with VSS floating, which the tank sees, is
printed as well.

Rs carries tc1, the length-weighted temperature coefficient of its metals
(3797 ppm/K), so that the model's Q falls with temperature in SPICE. The
Process Specification gives 3800 ppm/K for TopMetal2, not the 3500 ppm/K
assumed in the architecture.

3.2.4 Search
~~~~~~~~~~~~

The search follows Design of Spiral Inductors Using Evolutionary Optimisation
(section Synthesis of Spiral Inductors). It is scipy's differential evolution
over outer diameter, turns, width and spacing, with a population of 40, at
most 100 generations and a fixed seed. The cost is the sum of the absolute
relative errors of L and Q. A geometry inside the tolerance ranks above every
geometry outside it, because a low summed error can still leave one of the two
outside. The search stops after the first generation that holds a geometry
with both errors within 4% (the tolerance of the section Results of that
paper), and exits with status 1 and a message naming the nearest geometry's
figures if none does. The search space is given below.

=================  =================  ============================================
Parameter          Range              Rule
=================  =================  ============================================
outer diameter     60 to 400 um
turns              1 to 6             in eighths
width              2 to 30 um         TM2.a
spacing            2 to 12 um         TM2.b; 5 um for lines wider than 5 um (TM2.bR)
inner diameter     at least 20% of    hollow centre
                   the outer
=================  =================  ============================================

TM2.bR is not checked inside the IND layer, but the synthesis keeps it.

3.3 Metal stack
---------------

``coil/sg13g2_stack.toml`` holds the figures below, typed from the SG13G2
Process Specification (Rev. 1.2) and the SG13G2 Layout Rules (Rev. 0.4). The
PDF was read with a short scratch text extraction, since pdftotext is not
installed. A missing file, bad TOML, a missing key, a non-numeric value or a
value that is not positive stops the synthesis with a message naming the
file and the key.

==============================================  ===========  ==========
Figure                                          Value        Section
==============================================  ===========  ==========
TopMetal2 thickness (TTM2)                      3.0 um       2.16
TopMetal2 sheet resistance (RSTM2)              11 mOhm      2.13
TopMetal2 temperature coefficient (TC1RSTM2)    3800 ppm/K   2.13
TopMetal1 thickness (TTM1)                      2.0 um       2.16
TopMetal1 sheet resistance (RSTM1)              18 mOhm      2.13
TopMetal1 temperature coefficient (TC1RSTM1)    3700 ppm/K   2.13
silicon to TopMetal1 bottom (TSTI to TILDTM1)   6.43 um      2.16
TopMetal1 to TopMetal2 (TILTM2)                 2.8 um       2.16
silicon to TopMetal2 bottom                     11.23 um     2.16
oxide permittivity                              4.1          2.16, 2.17
substrate resistivity (RSBLK)                   50 Ohm cm    2.13
==============================================  ===========  ==========

The specification gives no permittivity, so 4.1 is derived from the
TopMetal2 to TopMetal1 area capacitance (13 aF/um2, section 2.17) across
TILTM2.

3.4 Verification
----------------

The tests run with ``build/venv/bin/python -m pytest tests/test_coil*.py``
(43 tests, 12 s). They cover the known geometry against the current sheet and
the modified Wheeler expression, Grover's parallel form and the graded
Neumann rule against independent quadrature and Grover's corner formula, a
reversed segment, patched signs of the parallel and inclined terms (each must
fail the known geometry), Q and self-resonance of plain RL and LC cases, the
ranking of trials in both orders, the metal stack file (missing and four
garbled cases), an infeasible target (Q=40), and that ``spice/coil.spice``
matches a fresh run.

The 1.923 nH model was also simulated in ngspice through signoff with a
scratch testbench that drives p with an AC current and grounds n and VSS. Its
figures agree with the synthesis to four digits.

========  ======  ========  ========
Corner    Temp    L         Q
========  ======  ========  ========
tt        27 C    1.923 nH  9.976
ss_hot    85 C    1.923 nH  8.232
ss_cold   -40 C   1.924 nH  13.21
========  ======  ========  ========

The infeasible target ``L=2.0n Q=40 F=2.4G`` runs all 100 generations
(4040 evaluations, about 7 s), exits with status 1 and reports its nearest
geometry (L 2.000 nH, Q 15.46), which is the highest Q that the model reaches
at 2 nH.

3.5 Limitations
---------------

- The Process Specification gives no wafer thickness. The substrate branch
  takes a 100 um depth for the return current. At 2.4 GHz this branch is a
  small part of the loss, and 30 um or 300 um instead moves Q by -0.8% and
  +2.3%.
- Rs is fixed at its 2.4 GHz value. Across 2.18 to 2.72 GHz the skin-effect
  resistance would run from 3% lower to 4% higher.
- The skin-effect expression grows more slowly than the metal's resistivity,
  by about 2600 ppm/K against the 3800 ppm/K carried as tc1, so the model's
  Q at 85 C (8.23) is about 6% pessimistic.
- Equation 3.1 assumes that the current crowds to one face of the strip. It
  doubles the DC resistance at 2.4 GHz and gives the lower of the usual
  estimates of Q.
- Leads to the tank, the via stacks and the metal fill near the coil are not
  modelled, and no EM simulation has been run.

3.6 Findings
------------

- The parallel closed form takes the log of the distance, which is zero for
  the collinear halves of each bottom side and for the jogs. Such pairs take
  the limit, in which the log cancels between the four terms; a test checks
  that limit against quadrature.
- A low summed error does not mean that both L and Q are inside 4% (for
  example 0% and 5%). The search ranks trials inside the tolerance first.
- The Greenhouse sum reads 3.5% under the current sheet for 3 um metal. The
  cause is the thickness in the self terms; at 1 um the two agree within 1.2%.

4 Counter
=========

4.1 Design
----------

``rtl/freq_counter.sv`` counts div4 cycles over a window of clk_ref cycles.
Count bit 0, a toggle flop with its enable, and the two-flop synchroniser of
the gate are the only flops on clk_div, because a wider increment does not
close at 725 MHz at the slow Liberty corner. The inverse of bit 0
(clk_upper) clocks the upper 19 bits, which advance when bit 0 falls, at
363 MHz at most. The window control, the result register and done run on
clk_ref. rst_n is asserted asynchronously and released through two flops in
the clk_ref domain. The clk_div flops have no reset of their own, because the
clear rises asynchronously with rst_n and holds them. The window is selected
as follows.

==========  ==================  ===========================
window      clk_ref cycles      Gated time at 20 MHz
==========  ==================  ===========================
0           4                   200 ns
1           64                  3.2 us
2           1024                51.2 us
3           16384               819.2 us
==========  ==================  ===========================

The edge that first samples test_en high after it was low arms the counter
and drops the clear. The gate opens at the next edge and closes N edges later,
and count and done are registered one edge after that, so done rises N + 2
edges after the edge that first saw test_en. The gate opens and closes
through the same synchroniser, so the count is within one of the div4
frequency times the gated time.

test_en low returns the control to idle from any state and clears done at
the next edge, so a tester that drops and raises test_en gets a whole fresh
window. The fast counter (bit 0 and the upper bits) and the gate synchroniser
are cleared asynchronously while the control is idle or done. Neither a count
nor an open gate then survives into the next measurement when div4 has
stopped (en low). The clear falls one clk_ref cycle before the gate opens,
while the D input of every clk_div flop is 0, so its release cannot upset
them.

4.2 Repairs of the design review
--------------------------------

The counter was redesigned for three faults of the design review. The table
gives each fault, the change and what covers it.

=====  =====================================  ======================================  ==============================
Row    Failing case                           Change                                  Covered by
=====  =====================================  ======================================  ==============================
13     A nibble increment on div4 takes       Only bit 0 and the gate synchroniser    The counter's flow (setup and
       about 1.6 ns at the slow Liberty       run on div4. clk_upper clocks the       hold at slow and fast), the
       corner against 1.379 ns at 725 MHz.    upper bits.                             boundary testbench and
                                                                                      counter_bench.
14     A dead tank reads 113 to 136 counts    Production screen of bands 0 and 7      Dead-tank whole runs and
       in a window of four.                   against the tuning table (4.6).         ``tests/test_ate_screen.py``.
15     test_en dropped and raised inside a    test_en low aborts to idle and clears   counter_bench sequences with
       window is ignored, and with en low     done. The fast counter is cleared       their expected counts.
       the old count returns with done.       asynchronously while idle or done.
=====  =====================================  ======================================  ==============================

4.3 Cosimulation and netlist
----------------------------

The whole bench runs the counter in ngspice through d_cosim. vlnggen compiles
``rtl/cosim/freq_counter_cosim.sv``, which carries every pin in one input and
one output vector because vlnggen reorders the ports of its top. vlnggen names
its library after the first source with a .v suffix, so the Makefile copies
the wrapper under that name into build/cosim. The bridges into and out of
d_cosim have 1 ps and 10 ps delays set explicitly.

For the power bench, Yosys maps the counter onto sg13g2_stdcell at the typical
Liberty (``flow/synth_counter.tcl``), and ``flow/counter_spice.py``
writes the mapped netlist as a subcircuit of the kit's standard-cell SPICE.
The netlist holds 267 cells, 67 of them flops (``make counter``).

Two runs at tt checked the redesigned counter, with the fix of section 4.7,
in the whole circuit (``signoff sim signoff/armtank.toml whole`` and
``power``, 2026-12-25 14:35 and 15:12). The whole bench read a count of 121
with a count error of 0.764, as in section 5.2. The power bench read
0.298 mW for the counter against 0.431 mW for the nibble counter, and
5.167 mW in total.

4.4 Testbenches
---------------

The counter has three testbenches, each compiled and run by
``benches/rtl_bench.sh``, which fails on a compile error and on a run that
prints no figure line. counter_bench runs in Verilator, which runs it in
about half the time that Icarus takes (section 4.7). The testbenches are
listed below.

=============================  ==========  ==================  ===================  =========================
Testbench                      Simulator   Clock on clk_div    Figure and row       Command
=============================  ==========  ==================  ===================  =========================
``counter_boundary_tb.sv``     Icarus      ideal, nudged       failures             ``make test-rtl``
``counter_bench_tb.sv``        Verilator   VCO model           failures,            ``make counter-bench``
                                                               logic_bench
``counter_reset_tb.sv``        Icarus      four ideal clocks   unknown_outputs,     ``make counter-reset``
                                                               logic_reset
=============================  ==========  ==================  ===================  =========================

counter_bench drives clk_div from ``model/armtank_vco.sv`` and sets the tank
through band and vtune. The expected count is a quarter of the model's
frequency_hz times the window (its reference cycles at 20 MHz), and every
count must lie within one of it. Every measurement also checks that done
rises N + 2 edges after the start, that count and done hold for three edges
after done, and that done falls one edge after test_en. The cases are given
in the following table.

==================================  ==========================================  ==============================
Case                                Stimulus                                    Expected
==================================  ==========================================  ==============================
Low-nibble stops                    window 0, vtune found by bisection for      each of 0x70 to 0x7F read
                                    count + 0.06, nudged by 1/8 count           exactly
Runs of ones                        window 1 and 2                              every 0x?FF and 0x?FFF that
                                                                                the model reaches
Long windows                        window 1 at every band (VDD/2) and at       within one count
                                    bands 0 and 7 at 0 V and VDD; window 2 at
                                    bands 0, 3 and 7 at 0 V, VDD/2 and VDD;
                                    window 3 at band 0 (VDD) and band 7 (0 V)
Reset mid-window                    rst_n low for three cycles, 20 cycles into  count 0 and done low during
                                    window 1, test_en dropped with it or held   reset, then a whole fresh
                                                                                window
test_en low mid-window              low for one and for five cycles, band 0     band 7's whole window
                                    changed to 7 meanwhile
en low between measurements         window 0 with en high, en low, en high      the first and third counts;
                                                                                0 with done for the second
en low mid-window                   en low with the gate open, then test_en,    a whole window
                                    and en timed so that div4 restarts between
                                    the start edge and the gate
Band change before test_en          band 6 to 1 and vtune 0.2 V to 1.0 V,       band 1's window
                                    1 ns before test_en
==================================  ==========================================  ==============================

Counts of exactly 0xFF and 0xFFF need div4 at 1.28 GHz or 80 MHz, which no
window brings inside the VCO's range. counter_bench therefore stops at the
counts whose low 8 and 12 bits are all ones (0x6FF, 0x7FF, 0x6FFF and
0x7FFF with the model's table), and the boundary testbench stops at
0xFF, 0xFFF and 0xFFFF with its ideal clock.

counter_reset runs four counters side by side. Each has its own reference
phase, div4 frequency (532 to 725 MHz) and phase, and its own test_en and
window at release. rst_n is held low from time 0 and released at
1234.567 ns, and every bit of count and done is checked just after every edge
of both clocks until 12 us. Each counter makes two measurements in that time,
or the run prints no figure. ``tests/test_counter_reset.py`` runs it on a copy
of the RTL in which count and done lose their reset
(``tests/cases/counter_no_reset.patch``), where it must count unknown bits.

The results below come from ``signoff sim signoff/armtank.toml counter_bench
counter_reset --corner tt`` (2026-12-25 15:24) and from the same commands of
``benches/rtl_bench.sh`` on patched copies. The model was
``model/armtank_vco.sv`` with the table of ``make model`` at commit 0c1ce55.
Times are wall times on one core, and a Verilator build takes about 25 s of
each.

==========================================  =========================  ============  ====================
Run                                         Figure                     Measurements  Time
==========================================  =========================  ============  ====================
counter_bench                               failures = 0               52            38 s
counter_bench, counter_carry_edge           failures = 73              136           47 s
counter_bench, gate synchroniser on rst_n   failures = 1               52            47 s
counter_reset                               unknown_outputs = 0        8             1.7 s
counter_reset, counter_no_reset.patch       unknown_outputs = 204753   8             1.8 s
==========================================  =========================  ============  ====================

4.5 Planted fault
-----------------

The fault counter_carry_edge (``tests/faults/counter_carry_edge.patch``)
clocks the upper bits with bit 0 in place of its inverse, so they advance
when bit 0 rises and every odd count reads 2 high (0x71 is read as 0x73).
It replaces counter_stale_carry, whose patch applied only to the nibble
counter. signoff's faults check reruns logic_bench on a patched copy. The
boundary testbench misses the odd stops as well (failures = 56 on a patched
copy).

4.6 Production screen
---------------------

With the tank dead and en high the prescaler runs free, and div4 is counted
as if the tank ran. The case was simulated with ``tests/cases/dead_tank.patch``
applied to a copy of the project, which leaves the coil's n end open. The
whole bench ran at tt with ``signoff sim signoff/armtank.toml whole --corner
tt`` on that copy of commit ef4a334 (PDK_ROOT on the kit overlay). The runs
are listed below.

==========  ======  =====================  ==============  =========  ================
Band        count   div4 over the gate     tank at gate    run time   date
==========  ======  =====================  ==============  =========  ================
3 (bench)   126     629.99 MHz             -1.20 V, flat   5.0 min    2026-12-25 14:16
0           126     630.01 MHz             -1.20 V, flat   6.5 min    2026-12-25 14:35
7           125     629.98 MHz             -1.20 V, flat   6.5 min    2026-12-25 14:35
==========  ======  =====================  ==============  =========  ================

The pair latches with outp low, and stage 1 of the prescaler runs free at
1.26 GHz, so band 3 reads 126 against 121 for a good part (section 5.2), well
inside a good part's 114 to 130. The band 0 and band 7 runs set the deck's
band parameter in the copy. whole_post.py fails on
these runs because vdiff has no crossing, so the count is read from the
deck's own line (``count =``).

The production screen reads bands 0 and 7 at vtune = VDD/2 and checks the
ratio of the two counts against the tuning table below. A free-running
prescaler does not follow the band code, so its ratio stays near 1. The table
was made by ``signoff sim -j 4 signoff/armtank.toml divide_core`` at every corner
of the configuration on the core with the larger bank of section 1.6.9
(commit d3271e7, 2026-12-25 23:10 UTC, extracted core), which prints each
band's tank frequency at vtune = VDD/2. The table of the core before it gave
ratios of 1.1484 to 1.2156. The table was not made again on the bank with
plate ties. The CI run of commit 7fead2b read 2.6943 GHz and 2.1714 GHz at
tt (ratio 1.2408) and 2.5850 GHz and 2.1581 GHz at ff_cold (ratio 1.1978),
0.1% to 0.14% under the table in each band and within 0.0004 of its ratios,
inside the screen's allowances below.

=================  ===========  ===========  ========
Corner             band 0       band 7       ratio
=================  ===========  ===========  ========
tt                 2.6973 GHz   2.1745 GHz   1.2404
ss_hot             2.7804 GHz   2.1604 GHz   1.2870
ss_cold            2.7086 GHz   2.1423 GHz   1.2643
ff_cold            2.5878 GHz   2.1602 GHz   1.1979
ss_hot_lowcap      2.7837 GHz   2.2573 GHz   1.2332
ss_cold_lowcap     2.7115 GHz   2.2298 GHz   1.2160
ff_cold_highcap    2.5854 GHz   2.0802 GHz   1.2429
ss_cold_fastpass   2.7122 GHz   2.2301 GHz   1.2162
=================  ===========  ===========  ========

``ate/ate_screen.py`` passes a part whose ratio, allowing one count of
error in each reading, can lie between the least and greatest ratio of the
table widened by 1% (1.1860 to 1.2999). Each count must also lie within the
table's range for its band widened by 3% and one count, which rejects a
prescaler that divides by eight. The command is::

    python3 ate/ate_screen.py --band0 COUNT --band7 COUNT --window 4

The window is given in reference cycles (4, 64, 1024 or 16384). The script
exits with 0 and prints ``screen: pass`` for a good part, exits with 1 and
prints ``screen: fail`` with each reason for a rejected one, and exits with 2
on a missing, garbled or impossible input. The good part's counts below are
those of the tt row of the table, and the dead tank's are the simulated ones.

=======================  ======  ======  ======  =============================
Case                     band 0  band 7  ratio   Verdict
=======================  ======  ======  ======  =============================
good part, tt            135     109     1.2385  pass
dead tank, tt            126     125     1.0080  fail (ratio, band 7 count)
bands swapped, tt        109     135     0.8074  fail (ratio, both counts)
=======================  ======  ======  ======  =============================

``make ate BAND=5`` runs the whole bench at tt with that band code at
vtune = VDD/2 (``signoff sim ... whole --corner tt --at band=5``) and prints
the count against div4's frequency over the gate times the gated 200 ns.
``make ate SCREEN=1`` runs bands 0 and 7 side by side and passes their
counts to the screen. The runs of 2026-12-25 on commit 15567ed read the
figures below.

======================  ==========  ========  =================  ========  =========
Run                     Time (UTC)  count     expected (MHz)     error     screen
======================  ==========  ========  =================  ========  =========
make ate BAND=5         15:33       117       116.18 (580.92)    0.82
make ate SCREEN=1, 0    15:43       131       131.35 (656.74)    0.35      pass,
make ate SCREEN=1, 7    15:43       111       111.29 (556.47)    0.29      1.1802
======================  ==========  ========  =================  ========  =========

4.7 Design failures met
-----------------------

Open gate kept while div4 stops
   Cause: the gate synchroniser was reset only by rst_n. With en dropped
   while the gate was open, div4 stopped with both synchroniser flops at 1.
   When en and test_en rose again and div4 restarted after the clear had
   fallen but before the gate opened, the stale enable counted two extra
   div4 edges. counter_bench read 1903 against 1900.99 for window 1 at band 4
   (Verilator, VCO model). Fix: the clear resets the gate synchroniser
   asynchronously, as it does the fast counter, and the clk_div reset
   synchroniser, which then held nothing, was removed. The same case reads
   1901.

Model hang in Icarus
   Cause: the first VCO model scheduled each div4 edge in a forked block
   whose delay was an automatic variable set where it was declared. In
   Icarus 13 every div4 edge after en rose fell on the same time point, so
   the run never advanced. Fix: counter_bench runs in Verilator 5. The model
   now keeps no state in its forked threads and runs in Icarus as well, where
   counter_bench took 82 s against 38 s in Verilator. The boundary testbench
   and the reset test stay in Icarus.

5 Whole circuit
===============

The figures of this chapter come from one CI run of 2026-12-26 (``.ci/run``
on a clean clone of commit 7fead2b, ``signoff run signoff/armtank.toml``),
on the core with the plate ties of section 1.1 and the larger bank of
section 1.6.9, at the five corners of signoff/armtank.toml. The bank's own
corners are given from ``make crossings`` where marked (section 1.4.1). The VCO core is simulated on its extraction (section 1.6.4) with the
1.867 nH coil, and the prescaler chain on its schematic. Every bench loads
the tank with the prescaler chain and 20 fF on each output, and div4 with the
counter's clock input as synthesized (section 2.3).

5.1 Coverage and division
-------------------------

The coverage bench runs every band at both vtune ends. divide_core runs every
band at vtune = VDD/2, band 0 at VDD and band 7 at 0 V, and counts the runs
where div4 is not the tank frequency over four. The table gives both at each
corner, with the margin of each coverage end against its limit.

=================  ========  ======  =========  ======  =====================  ============
Corner             low_ghz   margin  high_ghz   margin  divide_core.failures   band 3, mid
=================  ========  ======  =========  ======  =====================  ============
tt                 2.1116    7.4%    2.8002     7.7%    0                      2.4344 GHz
ss_hot             2.1047    7.7%    2.8859     11.0%   0                      2.4643 GHz
ss_cold            2.0884    8.4%    2.8153     8.3%    0                      2.4196 GHz
ff_cold            2.0921    8.2%    2.6893     3.4%    0                      2.3767 GHz
ss_hot_lowcap      2.1955    3.7%    2.8893     11.1%   0                      2.5208 GHz
ff_cold_highcap    2.0175    11.5%   2.6866     3.3%    crossings run
ss_cold_lowcap     2.1708    4.8%    2.8184     8.4%    crossings run
ss_cold_fastpass   2.1712    4.8%    2.8191     8.4%    crossings run
=================  ========  ======  =========  ======  =====================  ============

The last three rows are the coverage of the ``make crossings`` run on commit
dfd1394 (2026-12-26 06:55 UTC), which does not run divide_core. The CI run of
commit 872844c, on the bank with its bias line, read 2.1988 GHz (3.6%) at
ss_hot_lowcap and 2.6896 GHz (3.4%) at ff_cold_highcap.
The CI run of commit db9e2f7, on the core with 14 um bank units and five
varactor cells, kept 2.2% at the low end (2.2289 GHz at ss_hot_lowcap) and
1.8% at the high end (2.6460 GHz at ff_cold_highcap).

5.2 Count
---------

The whole bench runs the macro at band 3 with vtune at VDD/2 and the counter
in d_cosim, with a 20 MHz reference and window 4. test_en rises at 8 ns, and
done rises at 311.06 ns at every corner, N + 2 reference edges after the edge
that first sees test_en. The run is saved from 55 ns, ahead of the gate.

=================  ==========  ======  =================  =============  ============
Corner             freq_ghz    count   expected count     count_error    div4 edge
=================  ==========  ======  =================  =============  ============
tt                 2.4346      121     121.73             0.73           0.021 ns
ss_hot             2.4647      123     123.24             0.24           0.028 ns
ss_cold            2.4203      121     121.01             0.01           0.026 ns
ff_cold            2.3762      119     118.81             0.19           0.016 ns
ss_hot_lowcap      2.5213      126     126.06             0.06           0.028 ns
=================  ==========  ======  =================  =============  ============

The expected count is the div4 frequency over the gated 200 ns times 200 ns.
The div4 edge is the slowest 20% to 80% edge into the counter's clock input.

5.3 Power and the other rows
----------------------------

The power bench makes two transistor runs at tt and 1.2 V. The macro in test
mode at band 3 and vtune = VDD/2, with its div4 load (section 2.3), draws
4.750 mW over 60 ns to 100 ns, with div4 at 606.9 MHz. The counter,
synthesized onto sg13g2_stdcell and simulated on the kit's standard-cell
SPICE, is clocked at that frequency through a copy of cml_to_cmos and draws
0.298 mW over 16 div4 cycles in its counting state. The bench fails unless
the lowest count bit toggles through that window. The total is 5.047 mW
against 8.4 mW. The bank with plate ties draws no DC current (section
1.4.1), where the bias line of the bank before it drew 41 uA, and the CI run
of commit 872844c read 4.794 mW and 5.092 mW with it.

Before the div4 load of section 2.3, the macro drew 4.869 mW with the clock
pins of 27 flops and a clock-root buffer (CI run of commit db9e2f7, total
5.167 mW), and 5.30 mW in total with the nibble counter, which drew
0.431 mW. With the synthesized load and before the bias line, ``signoff sim
signoff/armtank.toml power --corner tt`` on commit a0ee265 read 4.746 mW and
5.044 mW.

The remaining rows of the same run are given below.

=================  ==================  ==========================================
Row                Worst               Other corners
=================  ==================  ==========================================
swing              538.6 mV, ss_hot    band 0 783.5 and 838.9 mV, band 7 575.7 mV
startup            10.41 ns, ss_cold
divide_drive       0 failures          20 samples at ss_hot and ss_cold
band_step          8.60 ns, ff_cold    5.98 ns (ss_hot, ss_hot_lowcap) to
                                       8.60 ns (ff_cold)
stress             1.428 V, ff_cold    1.288 V (ss_hot_lowcap) to 1.428 V
core_amplitude     538.6 mV, ss_hot    654.3 mV at tt, 780.6 mV at ff_cold
=================  ==================  ==========================================

5.4 Varactor model at 85 C
--------------------------

Every run uses the kit overlay of ``make kit`` (README, section 3), so the
varactor's well diode keeps a positive junction potential at 85 C, and every
row runs at ss_hot and ss_hot_lowcap.

5.5 Run time
------------

The CI run of section 5 took 866 s (14.4 minutes) after installation on
8 cores with nothing else running, and 69.0 CPU minutes. The armtank spec
check took 622 s and its faults 164 s, and vco_core ended within that time.
The run time of each bench, summed over its runs, is given below, from the
times of each run's files. The runs share the cores, so these are wall times
of single runs under load.

==============  ======  ============  ==============================
Bench           Runs    Minutes       Longest run
==============  ======  ============  ==============================
whole           5       15.7          4.0 min (ff_cold)
coverage        5       9.4           2.0 min (ff_cold)
power           1       7.4           7.4 min (tt)
divide_core     5       6.5           1.6 min (tt)
divide_drive    20      5.1           0.3 min
band_step       5       3.8           0.8 min (tt)
stress          5       2.5           0.5 min (ss_hot)
counter_flow    1       1.4           1.4 min
model           1       1.3           1.3 min (tt)
startup         1       1.2           1.2 min (ss_cold)
swing           1       1.1           1.1 min (ss_hot)
counter_bench   1       0.8           0.8 min
noise           1       0.5           0.5 min (tt)
==============  ======  ============  ==============================

The power bench's counter run is the longest single run, and with the faults'
divide_drive samples, which run one at a time, it sets the wall time of the
spec check. The design review, section 2, compares the run with that of
commit 7f68671.

5.6 Full single power run
-------------------------

``make power-full`` simulates the macro and the synthesized counter as
transistors in one transient at tt (``benches/power_full.sp``): the counter's
clock is the macro's own div4, and the macro and the counter have separate
supply sources. The reference runs at 400 MHz until the gate is open and the
longest window keeps it open, so the counter counts from about 15 ns. Both
currents are averaged over 60 ns to 100 ns. The bench checks that count bit 0
toggles at half the div4 rate in that window.

``signoff sim benches/power_full.toml power_full --corner tt`` of 2026-12-25
14:39 UTC (31 minutes on one core) and the power bench's two runs
(``signoff sim signoff/armtank.toml power --corner tt`` of 2026-12-25 14:12
UTC, on the same netlists) read the figures below.

=================  ===========  ===========  ==========
Part               single run   two runs     difference
=================  ===========  ===========  ==========
macro              4.742 mW     4.869 mW     -2.6%
counter            0.337 mW     0.322 mW     +4.7%
total              5.080 mW     5.191 mW     -2.1%
=================  ===========  ===========  ==========

The two-run sum is 0.11 mW above the single run. The macro's part was lower
in the single run because the power bench then loaded div4 with the clock
pins of 27 flops and a clock-root buffer, where the synthesized counter has
three flops on div4. With the load of section 2.3 the power bench reads
4.746 mW for the macro (section 5.3), 0.1% above the single run. The
counter's part is higher because its clock is the macro's div4 edge rather
than a copy of the output stage driven from a sinusoid. div4 ran at
607.06 MHz in the single run and 607.2 MHz in the power bench.

5.7 Device voltages
-------------------

The stress bench (``benches/stress.sp``) runs the macro at vtune = VDD, where
the swing is largest, with 20 fF on each output and div4 into the counter's
clock input. It starts from the operating point with en low, raises en in
band 0 at 1 ns, changes the band from 0 to 7 at 26 ns and from 7 to 0 at
46.5 ns, each bit with a 100 ps edge, and stops at 67 ns.
``benches/stress_post.py`` reads every sg13_lv and sg13_hv MOS device under
the macro from ngspice's expanded netlist of the same run, so the core is
judged on its extraction. The same listing gives the save list, which holds
only the terminals of those devices and the bench nets that mark the events
(66 nodes for the 85 MOS devices of the extracted macro, a raw file of
about 12 MB at the bench's 3 ps step, section 5.9). The script takes the peak of VGS, VGD,
VGB, VDS, VDB and VSB of each device over each event, from its edge to the
next one and at least 20 ns, and over steady band 0 and band 7, the 5 ns
that end 0.5 ns before the bits move. It also prints the level of every bank
plate over each event. The limits are those of the kit's model cards (1.6 V
on every pair of an lv device, and on drain and source to bulk of an hv
device, 3.0 V on the other hv pairs). The macro holds no hv MOS device, and
the varactor cells (sg13_hv_svaricap) are not MOS cards and are not judged.
The figures are enable_worst_v, up_worst_v, down_worst_v, band0_worst_v and
band7_worst_v, and ``stress.worst_v``, the worst over the three events, which
the own row stress holds at most 1.6 V at every corner. Section 1.4.1 gives
the figures of the bank with plate ties and of the prescaler with vcm held at
VSS while disabled.

In its first form the bench ran band 0 and band 7 from start-up for 25 ns
each. It was first run on the core whose off plates sat at VDD
(``signoff sim signoff/armtank.toml stress -j 2`` on commit 2314802,
2026-12-25 21:03 UTC), with the figures below. The worst device is the bit-2
switch (xdut.xcore.x8) at every corner, its plate against its grounded bulk,
in band 0.

=================  ==========  ==========  ================  ==========
Corner             band 0      band 7      devices over      run time
=================  ==========  ==========  ================  ==========
tt                 1.632 V     1.240 V     15                40 s
ss_hot             1.527 V     1.180 V     0                 41 s
ss_cold            1.631 V     1.242 V     15                38 s
ff_cold            1.741 V     1.314 V     15                38 s
ss_hot_lowcap      1.519 V     1.180 V     0                 46 s
ss_cold_lowcap     1.621 V     1.257 V     8                 43 s
ff_cold_highcap    1.750 V     1.311 V     15                45 s
ss_cold_fastpass   1.620 V     1.267 V     7                 44 s
=================  ==========  ==========  ================  ==========

The 15 devices over the limit at ff_cold_highcap are the three bank
switches, the six plate pull-downs (drain to source) and the six hold
pull-ups (gate to plate). Every other device stays at or below 1.393 V
(gate to bulk of the first prescaler latch's clock pair). The plate peaks 2
to 4 ns after the start, when the swing first reaches full amplitude while
the plates still sit at VDD, and falls slowly after (1.655 V in the last
3 ns at ff_cold_highcap). The first fix was the bias line vb, and the plate
ties of section 1.1 replaced it (section 1.4, findings). At that time the
bench saved every node voltage, and each run wrote two raw files of about
60 MB.

5.8 Supply pushing
------------------

The pushing bench (``benches/pushing.sp``, in ``benches/datasheet.toml``)
holds the macro at band 3 with vtune at 0.6 V through 1 kOhm, and drives en
and the band bits from the supply through 100 Ohm, as logic on VDD would.
The supply is a real step. It rises from VDD - 30 mV to VDD + 30 mV with a
1 ns edge at 36 ns and returns to VDD at 60 ns, and vtune then steps from
0.59 V to 0.61 V with a 1 ns edge at 84 ns. Each frequency is the mean over
the last 12 ns before the next step (at least 28 cycles), and
``benches/pushing_post.py`` fails when the two halves of a window differ by
more than a tenth of the step's change. The start at ff_cold settles
slowly (the frequency still fell by 0.8 MHz from 12 ns to 24 ns in the
bench's first run, commit c841cd8), so the first window begins 24 ns after
the start. The pushing is the change over the supply step, and the varactor
gain the change over the vtune step in the same run.

``signoff sim benches/datasheet.toml pushing --corner
tt,ss_hot,ss_cold,ff_cold -j 2`` on commit 8979c6e (2026-12-25 21:00 UTC,
about 85 s a run) read the figures below on the extracted core.

=========  ============  ==============  ======  ===========  ==========
Corner     Pushing       Varactor gain   Ratio   Frequency    Drift
=========  ============  ==============  ======  ===========  ==========
tt         -104.7 MHz/V  204.3 MHz/V     -0.51   2.4352 GHz   0.038 MHz
ss_hot     -98.7 MHz/V   203.8 MHz/V     -0.48   2.4789 GHz   0.037 MHz
ss_cold    -164.6 MHz/V  196.4 MHz/V     -0.84   2.4298 GHz   0.041 MHz
ff_cold    -112.6 MHz/V  199.8 MHz/V     -0.56   2.3632 GHz   0.104 MHz
=========  ============  ==============  ======  ===========  ==========

The ratio is the pushing over the varactor gain, so at ss_cold a supply
ripple moves the frequency as much as 0.84 of the same ripple on vtune.

On the core with the larger bank and four varactor cells (section 1.6.9)
the varactor gain of band 3 is lower and the pushing about the same. The
datasheet's run of that core (``signoff sim -j 4 benches/datasheet.toml
tuning startup_wave pushing``, commit 329d591, 2026-12-26 00:02 UTC) read
-102.7 MHz/V against 164.9 MHz/V at tt (ratio -0.62), -96.8 MHz/V at
ss_hot, -109.0 MHz/V at ff_cold and -164.0 MHz/V against 156.7 MHz/V at
ss_cold (ratio -1.05). At the slow cold corners a supply ripple therefore
moves the frequency a little more than the same ripple on vtune (datasheet,
section 4.7). The frequency is the mean of the two vtune windows at VDD,
and the drift the largest change between the halves of a window.


5.9 Time step and lead-in
-------------------------

Each bench runs at the largest transient step that keeps its figure, and the
benches whose tank starts near its final swing from a 15 mA kick are read
earlier. Every bench whose step or lead-in changed since commit 7f68671 was
run at tt on its committed deck and on a copy in which the transient step,
its print step and its maximum step are 2 ps. Nothing else differs between
the two decks, and both run through signoff on the same netlists (the
extracted core, with the schematic of the prescaler cells) and corner.

band_step and stress take their step from the parameter tstep, so their 2 ps
runs are the committed deck with ``--at tstep=2p``. The 2 ps decks of
coverage, divide_core and whole, and the decks of swing and core_alone of
commit 7f68671 (10 mV kick, 30 ns run, read from 24 ns to 30 ns), were run from
copies of signoff/armtank.toml and signoff/vco_core.toml under build/ci, whose
benches name those decks. The copies differ from the committed configurations
in the deck paths and in time-outs three times as long, and they are not kept
in the repository.

5.9.1 Runs
~~~~~~~~~~

Every run started on 2026-12-26 with PDK_ROOT on the kit overlay of
``make kit``. Each ngspice run had one thread, and at most two ran at a time
on four cores that other jobs shared, so the times are those of a loaded
machine. A command without ``-j`` ran with ``-j 1``, and each also took
``--out build/ci/runs/NAME``. The CPU time is the user and system time of
``/usr/bin/time -v`` over the whole command, so it holds signoff's netlist
preparation (about 2 s) and the post script. R24 and R25 cover the five
corners of signoff/armtank.toml, and their CPU time is the sum of the five
runs. Commit caf8a06 differs from 97a2392 only in the step of the stress
deck, so R21 to R24 and R30 run the deck of 97a2392 at the step of their
``--at`` value. The runs are listed below.

===  ===========================================================================  =======  =====  =======  ========
Run  Command                                                                      Commit   Start  CPU (s)  Wall (s)
===  ===========================================================================  =======  =====  =======  ========
R1   signoff sim signoff/armtank.toml whole --corner tt                           97a2392  06:05  156      155
R2   signoff sim build/ci/armtank_ref.toml whole --corner tt                      97a2392  06:04  206      206
R3   signoff sim signoff/armtank.toml coverage --corner tt                        97a2392  06:08  88       88
R4   signoff sim build/ci/armtank_ref.toml coverage --corner tt                   97a2392  06:08  111      111
R5   signoff sim signoff/armtank.toml coverage --corner ss_hot_lowcap             97a2392  06:15  84       84
R6   signoff sim build/ci/armtank_ref.toml coverage --corner ss_hot_lowcap        97a2392  06:15  106      106
R7   signoff sim signoff/armtank.toml coverage --corner ff_cold                   97a2392  06:16  85       86
R8   signoff sim build/ci/armtank_ref.toml coverage --corner ff_cold              97a2392  06:16  105      105
R9   signoff sim signoff/armtank.toml divide_core --corner tt                     97a2392  06:10  72       71
R10  signoff sim build/ci/armtank_ref.toml divide_core --corner tt                97a2392  06:09  112      112
R11  signoff sim signoff/armtank.toml band_step --corner tt                       97a2392  06:11  44       44
R12  signoff sim build/ci/armtank_ref.toml band_step --corner tt --at tstep=2p    97a2392  06:04  79       79
R13  signoff sim signoff/armtank.toml stress --corner tt                          97a2392  06:11  23       23
R14  signoff sim build/ci/armtank_ref.toml stress --corner tt --at tstep=4p       97a2392  06:18  26       26
R15  signoff sim build/ci/armtank_ref.toml stress --corner tt --at tstep=3p       97a2392  06:18  30       30
R16  signoff sim build/ci/armtank_ref.toml stress --corner tt --at tstep=2p       97a2392  06:11  45       45
R17  signoff sim signoff/armtank.toml stress --corner ff_cold                     97a2392  06:14  27       27
R18  signoff sim build/ci/armtank_ref.toml stress --corner ff_cold --at tstep=4p  97a2392  06:18  27       27
R19  signoff sim build/ci/armtank_ref.toml stress --corner ff_cold --at tstep=3p  97a2392  06:18  31       31
R20  signoff sim build/ci/armtank_ref.toml stress --corner ff_cold --at tstep=2p  97a2392  06:14  44       44
R21  signoff sim build/ci/armtank_ref.toml stress --corner ff_cold --at tstep=1p  caf8a06  06:27  82       82
R22  signoff sim build/ci/armtank_ref.toml stress --corner ss_cold --at tstep=2p  caf8a06  06:26  42       42
R23  signoff sim build/ci/armtank_ref.toml stress --corner ss_cold --at tstep=1p  caf8a06  06:27  82       83
R24  signoff sim -j 2 build/ci/armtank_ref.toml stress --at tstep=5p              caf8a06  06:24  106      68
R25  signoff sim -j 2 signoff/armtank.toml stress                                 caf8a06  06:23  151      92
R26  signoff sim signoff/armtank.toml swing --corner tt                           97a2392  06:12  46       45
R27  signoff sim build/ci/armtank_ref.toml swing --corner tt                      97a2392  06:12  74       74
R28  signoff sim signoff/vco_core.toml core_alone --corner tt                     97a2392  06:13  46       46
R29  signoff sim build/ci/vco_core_ref.toml core_alone --corner tt                97a2392  06:13  74       74
R30  signoff sim signoff/armtank.toml stress --corner ss_cold --at tstep=5p       caf8a06  06:32  25       25
===  ===========================================================================  =======  =====  =======  ========

5.9.2 Coverage
~~~~~~~~~~~~~~

Coverage keeps the 2.5 ps step only if neither end of its span moves by more
than 0.05% against a 2 ps step at tt. the table below gives every band at tt, at
vtune = 0 V (low) and VDD (high), from R4 (2 ps) and R3 (2.5 ps).

====  ==============  ==============  ========  ==============  ==============  ========
Band  Low, 2 ps       Low, 2.5 ps     Change    High, 2 ps      High, 2.5 ps    Change
====  ==============  ==============  ========  ==============  ==============  ========
0     2.59584 GHz     2.59538 GHz     -0.018%   2.80072 GHz     2.80018 GHz     -0.019%
1     2.50939 GHz     2.50897 GHz     -0.017%   2.69622 GHz     2.69572 GHz     -0.019%
2     2.42890 GHz     2.42850 GHz     -0.016%   2.59967 GHz     2.59921 GHz     -0.018%
3     2.35628 GHz     2.35592 GHz     -0.015%   2.51314 GHz     2.51271 GHz     -0.017%
4     2.28718 GHz     2.28684 GHz     -0.015%   2.43151 GHz     2.43112 GHz     -0.016%
5     2.22462 GHz     2.22431 GHz     -0.014%   2.35825 GHz     2.35788 GHz     -0.016%
6     2.16589 GHz     2.16559 GHz     -0.014%   2.28988 GHz     2.28954 GHz     -0.015%
7     2.11187 GHz     2.11159 GHz     -0.013%   2.22731 GHz     2.22700 GHz     -0.014%
====  ==============  ==============  ========  ==============  ==============  ========

The ends of the span were also taken at the corners that come closest to the
limits, ss_hot_lowcap for the low end and ff_cold for the high end. They are
given below from R4 and R3 (tt), R6 and R5 (ss_hot_lowcap) and R8
and R7 (ff_cold), each pair at 2 ps and 2.5 ps.

=============  ============  ============  ========  ============  ============  ========
Corner         low, 2 ps     low, 2.5 ps   Change    high, 2 ps    high, 2.5 ps  Change
=============  ============  ============  ========  ============  ============  ========
tt             2.11187       2.11159       -0.013%   2.80072       2.80018       -0.019%
ss_hot_lowcap  2.19585       2.19554       -0.014%   2.88996       2.88934       -0.021%
ff_cold        2.09232       2.09206       -0.012%   2.68971       2.68928       -0.016%
=============  ============  ============  ========  ============  ============  ========

The 2.5 ps step reads every frequency 0.012% to 0.022% low, well within
0.05%, and the shift is nearly the same in every band, so the overlaps do not
change. settle_pct is 0.0214% in both runs at tt. Coverage keeps 2.5 ps.

5.9.3 Division
~~~~~~~~~~~~~~

divide_core prints the tank frequency and the ratio of the tank to div4 for
each of its ten cases, given below from R10 (2 ps) and R9 (3 ps).

=========  ===========  ===========  ========  ==========  ==========
Case       GHz, 2 ps    GHz, 3 ps    Change    Ratio 2 ps  Ratio 3 ps
=========  ===========  ===========  ========  ==========  ==========
b0_mid     2.69534      2.69425      -0.040%   3.99928     3.99928
b1_mid     2.60129      2.60027      -0.039%   3.99941     3.99941
b2_mid     2.51390      2.51296      -0.037%   3.99954     3.99954
b3_mid     2.43522      2.43435      -0.036%   3.99981     3.99981
b4_mid     2.36053      2.35972      -0.034%   3.99987     3.99987
b5_mid     2.29319      2.29244      -0.033%   3.99978     3.99978
b6_mid     2.23000      2.22931      -0.031%   3.99991     3.99991
b7_mid     2.17205      2.17140      -0.030%   4.00005     4.00006
b0_high    2.80073      2.79956      -0.042%   3.99949     3.99949
b7_low     2.11210      2.11149      -0.029%   4.00018     4.00018
=========  ===========  ===========  ========  ==========  ==========

failures is 0 in both runs. The ratios agree within 0.00001, against the 1%
tolerance of the post script, so divide_core keeps 3 ps. Its frequencies are
not judged, and they read 0.029% to 0.042% low at 3 ps.

5.9.4 Whole circuit
~~~~~~~~~~~~~~~~~~~

The whole bench prints the counter's result and the figures that its post
script takes from the gate, given below from R2 (2 ps) and R1 (3 ps).

==============  ============  ============
Figure          2 ps          3 ps
==============  ============  ============
count           121           121
done_ns         311.057       311.056
freq_ghz        2.43525       2.43462
div4_mhz        608.814       608.654
divide_ratio    4             4
div4_edge_ns    0.02116       0.02120
expected_count  121.763       121.731
count_error     0.763         0.731
==============  ============  ============

The count and the time of done are the same at both steps. The frequency reads
0.026% low at 3 ps, so count_error moves by 0.032 against its limit of 2.
whole keeps 3 ps.

5.9.5 Band change
~~~~~~~~~~~~~~~~~

band_step prints the settling time and the fitted settled frequency of each
direction, given below from R12 (2 ps) and R11 (4 ps).

==============  ============  ============  ==========
Figure          2 ps          4 ps          Change
==============  ============  ============  ==========
up_settle_ns    4.114         3.668         -0.446 ns
up_final_ghz    2.17229       2.17074       -0.071%
down_settle_ns  7.524         7.539         +0.015 ns
down_final_ghz  2.69475       2.69252       -0.083%
settle_ns       7.524         7.539         +0.015 ns
==============  ============  ============  ==========

settle_ns moves by 0.015 ns. The up figure moves by 0.45 ns, one cycle of
band 7, and the figure can be late by a group of four cycles (1.8 ns) at any
step. The settled frequency reads 0.07% to 0.08% low at 4 ps, which the
settling time does not see, because each run compares its cycles with its own
fitted frequency. band_step keeps 4 ps.

5.9.6 Device voltages
~~~~~~~~~~~~~~~~~~~~~

stress prints the worst device voltage of each event window and of steady
band 0 and band 7. The table below gives them at tt from R16 (2 ps), R15 (3 ps),
R14 (4 ps) and R13 (5 ps).

==============  ========  ========  ========  ========
Figure          2 ps      3 ps      4 ps      5 ps
==============  ========  ========  ========  ========
enable_worst_v  1.5211 V  1.5205 V  1.5198 V  1.5184 V
up_worst_v      1.2740 V  1.2748 V  1.2755 V  1.2787 V
down_worst_v    1.3572 V  1.3558 V  1.3505 V  1.3489 V
band0_worst_v   1.3067 V  1.3064 V  1.3056 V  1.3047 V
band7_worst_v   1.2571 V  1.2567 V  1.2563 V  1.2553 V
worst_v         1.5211 V  1.5205 V  1.5198 V  1.5184 V
==============  ========  ========  ========  ========

ff_cold gives the highest voltages of the corners that the row meets, so it
was run from 1 ps to 5 ps, as given below from R21 (1 ps), R20
(2 ps), R19 (3 ps), R18 (4 ps) and R17 (5 ps).

==============  ========  ========  ========  ========  ========
Figure          1 ps      2 ps      3 ps      4 ps      5 ps
==============  ========  ========  ========  ========  ========
enable_worst_v  1.5820 V  1.5817 V  1.5810 V  1.5800 V  1.5793 V
up_worst_v      1.3534 V  1.3434 V  1.3336 V  1.3313 V  1.3347 V
down_worst_v    1.4225 V  1.4236 V  1.4257 V  1.4275 V  1.4275 V
band0_worst_v   1.3928 V  1.3925 V  1.3918 V  1.3909 V  1.3907 V
band7_worst_v   1.3150 V  1.3146 V  1.3141 V  1.3132 V  1.3128 V
worst_v         1.5820 V  1.5817 V  1.5810 V  1.5800 V  1.5793 V
==============  ========  ========  ========  ========  ========

In every run the worst voltage is that of the enable window, gate to bulk of
a clock device of the first prescaler latch (xdut.xpre.xm1), at 6.8 ns to
8.4 ns. It rises toward the 1 ps figure as the step falls. 5 ps reads it
2.3 mV to 2.7 mV under 2 ps, and 3 ps within 0.7 mV, so the bench runs at
3 ps (commit caf8a06). The five corners at both steps are given
below from R24 (5 ps) and R25 (3 ps), with R22 and R23 at ss_cold.

=============  ========  ========  ========  ========
Corner         5 ps      3 ps      2 ps      1 ps
=============  ========  ========  ========  ========
tt             1.5184 V  1.5205 V  ..        ..
ss_hot         1.4649 V  1.4670 V  ..        ..
ss_cold        1.6200 V  1.6217 V  1.6223 V  1.6225 V
ff_cold        1.5793 V  1.5810 V  ..        ..
ss_hot_lowcap  1.4125 V  1.4142 V  ..        ..
=============  ========  ========  ========  ========

These runs were made before the prescaler's vcm was parked at VSS while
disabled (section 2.5, findings), and on that core the stress row missed its
1.6 V limit at ss_cold at every step. Four devices were over it in the enable
window, gate to bulk of both clock pairs of the first prescaler latch
(xdut.xpre.xm1 and xdut.xpre.xs1, 1.6205 V to 1.6217 V at 3 ps, at 7.8 ns to
8.0 ns). The step was not the cause, since the 5 ps step of commit 97a2392
read 1.6200 V there as well, on the copy of the configuration (R24) and on
signoff/armtank.toml itself (R30). With the fix, the enable window falls by
about 0.2 V and the band 7 to 0 window sets the worst figure at the cold
corners. At ff_cold that line reads 1.4257 V at 3 ps against 1.4236 V at
2 ps and 1.4225 V at 1 ps, so the 3 ps step reads it at most 3.2 mV high. The
step comparison was not repeated on the final core.

The band 0 to 7 line (up_worst_v) is set within 30 ps of the opening of its
window at 26.06 ns, and it moves by tens of mV with the step (1.3347 V,
1.3877 V, 1.4027 V and 1.4068 V at 5, 3, 2 and 1 ps at ss_cold) without
settling at 2 ps. It stays under the enable figure at every corner and step,
so worst_v does not depend on it, but the line itself is not resolved at
3 ps.

5.9.7 Swing
~~~~~~~~~~~

swing and core_alone keep their 2 ps step, and their lead-in falls from a
30 ns run read from 24 ns to 30 ns to an 18 ns run read from 12 ns to 18 ns.
Their amplitudes are given below from R27 and R29 (30 ns) and R26
and R28 (18 ns).

===========  ==========  ==========  ==========  ==========  ==========  ==========
Case         swing 30    swing 18    Change      core 30     core 18     Change
===========  ==========  ==========  ==========  ==========  ==========  ==========
band 0, lo   840.760 mV  840.745 mV  -0.015 mV   840.759 mV  840.743 mV  -0.016 mV
band 0, hi   902.240 mV  902.220 mV  -0.020 mV   902.236 mV  902.217 mV  -0.019 mV
band 7, lo   654.151 mV  654.286 mV  +0.135 mV   654.152 mV  654.286 mV  +0.134 mV
band 7, hi   692.372 mV  692.419 mV  +0.047 mV   692.372 mV  692.419 mV  +0.047 mV
amplitude    654.151 mV  654.286 mV  +0.135 mV   654.152 mV  654.286 mV  +0.134 mV
===========  ==========  ==========  ==========  ==========  ==========  ==========

The shorter lead-in reads every amplitude within 0.14 mV (0.021%) of the
30 ns run, so both benches keep 18 ns.

5.9.8 Run time
~~~~~~~~~~~~~~

The step and run length that each bench keeps, and the CPU time of one run
at tt against the 2 ps run (or the 30 ns run of swing and core_alone), are
given below.

===========  ======  ========  ============  ============  ============  =====
Bench        Step    Run       Largest move  CPU, kept     CPU, 2 ps     Ratio
===========  ======  ========  ============  ============  ============  =====
coverage     2.5 ps  10.5 ns   -0.019%       88 s (R3)     111 s (R4)    0.79
divide_core  3 ps    16 ns     0.00001       72 s (R9)     112 s (R10)   0.64
whole        3 ps    314 ns    -0.032        156 s (R1)    206 s (R2)    0.76
band_step    4 ps    60.5 ns   +0.015 ns     44 s (R11)    79 s (R12)    0.56
stress       3 ps    67 ns     -0.6 mV       30 s (R15)    45 s (R16)    0.67
swing        2 ps    18 ns     +0.135 mV     46 s (R26)    74 s (R27)    0.62
core_alone   2 ps    18 ns     +0.134 mV     46 s (R28)    74 s (R29)    0.62
===========  ======  ========  ============  ============  ============  =====

The largest move is that of the bench's judged figure (the ends for coverage,
the ratio for divide_core, count_error for whole). The 3 ps step of stress
costs 44 s of CPU over the five corners against 5 ps (R25 against R24). The
decks of coverage, divide_core, whole, band_step and stress of commit 7f68671
were not run, so the table gives the saving of the step alone for those
benches, not the whole saving against that commit.


6 Integration findings
======================

Count read after an aborted run
   Cause: the whole bench set the count to 0 before reading the count bits,
   so a run that stopped early printed count = 0 as if it had been read
   (seen at ss_hot). Fix: the bits are read and the count printed only when
   done has risen; otherwise the deck prints no count and the post script
   fails on its missing input.

done after the end of the run
   Cause: in the first cosimulation run the reset was released at 60 ns and
   test_en raised at 100 ns, so the two-flop reset release in the clk_ref
   domain moved the first sampling edge to 175 ns and done to 475 ns, past the
   450 ns run. Fix: reset released at 10 ns and test_en raised at 80 ns, so
   done rose at 426 ns. The reference now starts at 5 ns, with the reset
   released at 2 ns and test_en raised at 60 ns, so done rises at 406 ns in
   a 410 ns run.

Slow counter run in the power bench
   Cause: a 5 ps transient step on 243 standard cells (about 3,000
   transistors) held the counter run to the step, which had not finished
   after 10 CPU minutes and was stopped.
   Fix: a 20 ps step, a 200 MHz reference until the gate opens, and 30 div4
   cycles from 30 ns; the run took 12 minutes at tt. It now reaches the
   counting state with a 400 MHz reference by 15 ns and averages 16 div4
   cycles, about 8 minutes on a loaded machine. A 40 ps step gave the same
   figure in the same time, so the step stays at 20 ps.

Stress save list in a path with capitals
   Cause: the stress deck ran its post script from a backquoted command in
   its control block to write the save list, with the project's path in the
   command. ngspice lowercases every control line, the backquoted command
   too, so in a clean clone under a folder with capitals (a mktemp -d name,
   commit ef61f82, 2026-12-26 07:43 UTC) python3 found no script, nothing was
   saved, and every stress run gave no value. The CI runs before had lowercase
   paths. Fix: the path goes in through a variable set by setcs, which keeps
   its case, and the stress bench read the same figures at tt in such a
   folder (1.3504 V).

Cells of a command bench
   Cause: the power bench named one cell, so its netlist held only
   cml_to_cmos and the macro did not elaborate. Fix: the bench lists every
   leaf block in cell.

Bench time-outs on the drawn core
   Cause: in the first clean-clone run with the drawn core, eight benches
   ran side by side with the core's own sign-off, and every coverage run took
   about eight minutes against its eight-minute time-out. Six of eight
   corners gave no value. A single startup run took 51 s on the extracted
   core and 48 s on the schematic on an idle machine, so the extraction is
   not the cause. Fix: divide_core starts enabled and keeps 24 ns a run, the
   whole bench and band_step are shorter, and every time-out has room for a
   loaded machine.

Labels of the drawn core's figures
   signoff's table calls the armtank rows "met on the schematic", because the
   prescaler chain is not drawn. The footer of each run lists the cells
   simulated from their schematics, and vco_core is not among them, so
   coverage and swing are judged on the extracted core.


7 Mismatch and crossings
========================

The runs of this chapter were made on the schematic before the core was
drawn, with the 60 fF wire-load estimate, the 1.923 nH coil and the first
timed pull-up pair of the bank (2 um a unit), except where a later run is
named.

7.1 Mismatch runs
-----------------

The rows whose blocks depend on matching are run on the schematic with
signoff's fixed-seed mismatch sampling by `make mc`, which is not part of CI.
Sample n of a run draws its mismatch with seed n, so the same samples come
back on every run. benches/mc.toml includes the sign-off configuration and
adds the divide_band testbench and three sampled rows that hold the
specification's limits. divide_band is the divide_core testbench cut to one
run, band 0 at vtune = VDD (the highest tank frequency) or band 7 at 0 V (the
lowest frequency and swing), chosen by the parameter band. signoff runs at
most three simulations at a time (-j 3).

The results of the run of 2026-12-25 are given below. Each line was made by
`signoff sim -j 3 benches/mc.toml BENCH --corner C --samples N` as listed in
the last column, and the statistics are over the N samples.

=============================  ========  =======  ======  ======  =======  ========  ======================================
Row (figure)                   Corner    Samples  Worst   Mean    Sigma    Failures  Command (BENCH, C, N)
=============================  ========  =======  ======  ======  =======  ========  ======================================
divide_drive, nine periods     ss_hot    100      1       0.09    0.288    9         divide_drive, ss_hot,ss_cold, 100
divide_drive, nine periods     ss_cold   100      0       0       0        0         divide_drive, ss_hot,ss_cold, 100
divide_drive, ten periods      ss_hot    100      0       0       0        0         divide_drive, ss_hot,ss_cold, 100
divide_drive, ten periods      ss_cold   100      0       0       0        0         divide_drive, ss_hot,ss_cold, 100
divide_core, band 0, VDD       ss_hot    30       0       0       0        0         divide_band, ss_hot, 30
divide_core, band 7, 0 V       ss_hot    30       0       0       0        0         divide_band, ss_hot, 30
startup (time_ns)              ss_cold   30       10.18   9.685   0.261    0         startup, ss_cold, 30
count (count_error)            tt        10       0.673   0.228   0.217    0         whole, tt, 10
=============================  ========  =======  ======  ======  =======  ========  ======================================

The analog figures beside the counts show that mismatch acts. The slowest div4
edge of divide_drive spread from 0.0530 ns to 0.0577 ns at ss_hot (sigma
0.0008 ns). divide_band read a ratio of 3.9994 to 4.0000 with the tank at
2.8965 to 2.9132 GHz in band 0, and 3.9997 to 3.9999 at 2.156 to 2.162 GHz in
band 7. Start-up to 90% of the final swing took 9.17 to 10.18 ns against
9.66 ns without mismatch.

The nine divide_drive failures at ss_hot are all at the 2.9 GHz input, and
none is a misdivision. In each of them div4 runs at exactly 725.0 MHz
(seven whole periods of 1.379 ns) at full swing, but only eight rising edges
fall inside the stored window. The deck keeps 36 input cycles after 24 ns,
which is exactly nine div4 periods, while divide_drive.py asks for eight whole
periods (nine rising edges). Whether the ninth edge is inside depends on the
phase of div4 at 24 ns, which mismatch moves. Measured with seven periods, the
same 1,000 tables (200 samples, five frequencies) give no failure and a worst
frequency error of 0.004% against the 0.2% tolerance. The deck now keeps ten
periods (40 input cycles), and the same command run again with it (the rows
"ten periods" above, which also use the doubled timed pull-up and the drawn
core, neither of which the prescaler sees) read no failure in 200 samples.

Note that band 0 at vtune = VDD runs the tank up to 2.913 GHz at ss_hot under
mismatch, above the 2.9 GHz top of the divide_drive sweep. The divide_core
row covers that point with the tank's own swing.

7.2 Crossings
-------------

Each block's shortest testbench is run once by `make crossings`, without
mismatch, at corners that lie between the locked ones. The corners are
defined in benches/crossings.toml, which includes the sign-off configuration
and is outside signoff/, so that CI does not run it. ss_cold (1.14 V) is a
locked corner and is run again because the swing row is judged only at
ss_hot in CI.

The crossing corners are listed below.

==================  =======  ======  =======  ===================  ====================================
Corner              Process  Supply  Temp     res, cap, hbt        Case
==================  =======  ======  =======  ===================  ====================================
ss_cold             ss       1.14 V  -40 C    wcs                  slow and cold, low supply (locked)
ss_cold_highv       ss       1.26 V  -40 C    wcs                  slow and cold, high supply
ff_hot_lowv         ff       1.14 V  85 C     bcs                  fast and hot, low supply
ss_hot_fastpass     ss       1.14 V  85 C     bcs                  passives against transistors
ss_cold_fastpass    ss       1.14 V  -40 C    bcs                  passives against transistors
ff_cold_slowpass    ff       1.26 V  -40 C    wcs                  passives against transistors
ff_hot_slowpass     ff       1.14 V  85 C     wcs                  passives against transistors
==================  =======  ======  =======  ===================  ====================================

The results of the run of 2026-12-25 are given below. Each column was made by
`signoff sim -j 3 benches/crossings.toml BENCH --corner CORNERS --samples 0`
with BENCH swing, startup, band_step and divide_drive. The limits are 400 mV
for amplitude_mv, 50 ns for time_ns, 20 ns for settle_ns and no failure for
divide_drive.

==================  ============  =======  =======  ======================  ==========  =========
Corner              amplitude_mv  time_ns  tail_ns  settle_ns (up, down)    failures    edge_ns
==================  ============  =======  =======  ======================  ==========  =========
ss_cold             772.4         9.66     7.54     11.57 (8.87, 11.57)     0           0.0511
ss_cold_highv       814.1         8.75     6.14     14.99 (8.97, 14.99)     0           0.0417
ff_hot_lowv         558.3         9.09     4.47     6.54 (6.54, 5.01)       0           0.0400
ss_hot_fastpass     604.0         11.11    5.84     6.65 (6.65, 6.16)       0           0.0557
ss_cold_fastpass    809.1         8.85     7.02     20.30 (8.61, 20.30)     0           0.0509
ff_cold_slowpass    767.4         8.00     4.63     12.12 (7.96, 12.12)     0           0.0331
ff_hot_slowpass     526.4         9.92     4.51     10.11 (7.21, 10.11)     0           0.0399
==================  ============  =======  =======  ======================  ==========  =========

The whole circuit was run at ff_hot_lowv by `signoff sim -j 3
benches/crossings.toml whole --corner ff_hot_lowv --samples 0`. It read
2.4545 GHz at the centre code, a count of 122 against 122.72 expected and a
count error of 0.72 (limit 2).

The bank misses its own band_step row at ss_cold_fastpass, where the step
from band 7 to band 0 settles to 0.1% in 20.30 ns against 20 ns. Every other
block meets its rows at every crossing. The band 7 to 0 step is slowest with
slow cold transistors, and more so with best-case passives (11.57 ns at
ss_cold, 20.30 ns at ss_cold_fastpass). The tank frequency after the step
stays within 0.10% to 0.12% below its final value from 26 ns to about 45 ns,
and then creeps up over tens of nanoseconds. The plates of the switched-off
units are therefore left short of VDD when the timed pull-up ends, and the
weak hold pull-ups finish the charge. The timed pull-up lasts one rppd and
cap_cmim time constant (about 5 ns at typical). The best-case passives (rppd
sheet resistance 234 Ohm against 260 Ohm, MIM 10% low) make that window 0.81
of typical, and a third shorter than at ss_cold with worst-case passives. The
bench saves only the tank voltage, so the plate voltage itself was not seen.

The timed pull-up pair was therefore doubled (4 um a unit, in two fingers),
so that the plates reach VDD within the shortest window. On the drawn core
with the 1.867 nH coil, ``signoff sim -j 3 benches/crossings.toml band_step
--corner ss_cold_fastpass,ss_cold_highv,ss_cold --samples 0`` then read the
figures below. ss_cold_fastpass was then kept as a corner of the sign-off
configuration, and it is now one of the bank's crossings of ``make
crossings``.

==================  ======================
Corner              settle_ns (up, down)
==================  ======================
ss_cold             8.97 (8.97, 7.27)
ss_cold_highv       10.31 (9.06, 10.31)
ss_cold_fastpass    8.26 (8.26, 3.68)
==================  ======================


8 Real-number model
===================

8.1 Design
----------

The real-number model (``model/armtank_vco.sv``) stands in for the macro in
long logic runs, such as the counter's windows of up to 16384 reference
cycles. It runs in Icarus Verilog (``iverilog -g2012``) and in Verilator 5
(``--timing --binary``). The squared tank period follows the tank
capacitance, so each band is written as

::

   T^2 = base + swing * tanh((vtune - centre) / width)     (T in ns)
   f   = 1 / T

with vtune clamped to 0 V to VDD. The bank sets base, which grows with the
code, and the varactor under the tank swing adds the tanh term. The eight
rows of parameters, with the amplitude and common mode of the tank waves, are
in ``model/armtank_vco_table.svh``, which ``make model`` writes from the fit
of section 8.2.

The ports are listed below.

===========  =========  ====================================================
Port         Type       Function
===========  =========  ====================================================
en           logic in   tank runs while high
band[2:0]    logic in   bank code, band 0 is the highest frequency
vtune        real in    varactor voltage, clamped to 0 V to VDD
outp, outn   real out   tank nodes, sinusoids in opposite phase about the
                        common mode, each of half the differential amplitude
div4         logic out  tank frequency over four
===========  =========  ====================================================

The parameter SAMPLES (8 by default) sets the samples of outp and outn in a
tank period, and 0 holds them at the common mode. The function
``frequency_hz(code, volts)`` gives the tank frequency of a band and can be
called from a testbench through the instance.

The model keeps the tank phase in cycles from time zero. At every change of
en, band or vtune the phase reached so far is kept and then advanced at the
new frequency, so it is never restarted. div4 toggles at every second cycle
of that phase, and each edge is scheduled from it, so div4 is exactly the
tank frequency over four and a change takes effect at once. With en low the
frequency is zero, outp and outn sit at the band's common mode and div4 holds
its level. A band code with unknown bits stops the tank in the same way.

The waves cost far more events than div4, so long runs should set SAMPLES to
0. A window of 16384 cycles of 20 MHz (819.2 us, 487,166 div4 periods in
band 3 at VDD/2) took the times below in a testbench run by hand on
2026-12-25 with ``iverilog -g2012``/``vvp`` and ``verilator --timing
--binary``.

=========  ===========  ============
SAMPLES    Icarus       Verilator
=========  ===========  ============
0          4.1 s        0.26 s
8          30.9 s       3.2 s
=========  ===========  ============

``make test-rtl`` runs the model's testbench (``tests/rtl/armtank_vco_tb.sv``)
in both simulators. It checks div4 against ``frequency_hz`` in every band, the
vtune clamp, the first div4 edge after a band change, the amplitude, symmetry
and crossings of the waves, the dead tank, and the div4 periods in one such
window without waves.

8.2 Fit
-------

The model bench (``benches/model.py``, bench model of
``signoff/armtank.toml``) writes its own ngspice decks on the netlists that
signoff gives it. Its rows are judged at tt, and ``make model`` runs it there
on the extracted core. It works in four steps.

1. The macro runs with the loads of the coverage bench (1 kOhm vtune source,
   100 Ohm band sources, 20 fF on each tank node and the counter's clock
   input on div4) in every band at vtune = 0, VDD/4, VDD/2, 3VDD/4 and VDD,
   one 7 ns transient a point with a 2 ps step. A 15 mA differential kick of
   0.1 ns starts the tank near its final swing, and the frequency,
   differential peak amplitude and common mode are taken from 4 ns to 7 ns.
   A run fails if the frequency of the second half of that window differs
   from the first half by more than 0.1%.
2. The varactor pair alone is swept in .ac at 1 MHz over gate-to-well
   voltages of -2.0 V to 1.5 V in 71 points.
3. For each band, the capacitance of one varactor gate is averaged at the
   fundamental over the swing of the band's run at VDD/2, as (2/pi) times the
   integral of C(vcm + a/2 u - vtune) sqrt(1 - u^2) du, where a is the
   differential peak amplitude. A tanh fitted to that average over 0 V to VDD
   gives the band's width.
4. base, swing and centre are solved through the points at 0 V, VDD/2 and
   VDD.

The bench writes the fit (``model_fits.csv``) and the table into its run
folder, simulates the model in Icarus at VDD/4 and 3VDD/4 in every band, and
takes the model's frequency as four times that of div4 over 2000 periods. It
prints error_pct, the largest difference from the transistors at those
points, and order_errors (section 8.4). The ngspice runs are one deck a band
and the varactor deck, at most three at a time, each on one thread.
``make model`` then writes the run's fit into the committed table, whose
first lines name the command, date and commit of the run.

A quadratic through the same three points missed by up to 0.43% (band 0 at
VDD/4) when the tables of the first bench run of 2026-12-25 were refitted by
hand, because the tuning curve is an S with its inflection near VDD/2. A tanh
whose width is set by hand would have missed by 0.96% with a width of 0.3 V
and by 0.25% with 1.0 V in the same refit, so the width is taken from the
varactor's own run.

8.3 Results
-----------

The figures below are from ``make model`` of 2026-12-25 15:01 UTC on commit
0c1ce55 (``signoff sim signoff/armtank.toml model --corner tt``, extracted
core, 1.867 nH coil). The frequency is that of the transistors at
vtune = VDD/2, and the error is the larger of the model's two at VDD/4 and
3VDD/4.

====  ============  ========  ==========  ============  ============  ========
Band  Frequency     Width     Amplitude   Common mode   Swing (ns^2)  Error
====  ============  ========  ==========  ============  ============  ========
0     2.6305 GHz    0.651 V   845 mV      371 mV        -0.01822      0.055%
1     2.5618 GHz    0.643 V   822 mV      365 mV        -0.01827      0.052%
2     2.4955 GHz    0.635 V   798 mV      358 mV        -0.01832      0.047%
3     2.4358 GHz    0.628 V   777 mV      353 mV        -0.01835      0.042%
4     2.3762 GHz    0.621 V   755 mV      346 mV        -0.01841      0.040%
5     2.3234 GHz    0.615 V   736 mV      342 mV        -0.01847      0.037%
6     2.2719 GHz    0.609 V   717 mV      337 mV        -0.01852      0.032%
7     2.2251 GHz    0.604 V   700 mV      333 mV        -0.01857      0.035%
====  ============  ========  ==========  ============  ============  ========

error_pct is 0.0553% (band 0) against the specification's 1%, and
order_errors is 0. The varactor term (swing) is nearly the same in
every band, as the same varactor adds the same capacitance to each, while
base grows by about 0.0083 ns^2 a code. Band 3 at VDD/2 reads 2.4358 GHz,
within 0.01% of the 2.4356 GHz of divide_core at tt in chapter 5.

The bench alone took 221 s of CPU in 90 s on a machine shared with other
runs (load average 7), and ``make model`` took 229 s of CPU in 101 s,
with the core drawn and extracted again.

8.4 Band order
--------------

The coverage rows take the span of all bands together, and the model is
fitted to each band as simulated, so neither sees band codes that are out of
order. The model bench therefore counts the adjacent codes whose transistor
frequency at VDD/2 does not fall as the code rises (order_errors), and the own
row band_order holds that count to zero at tt.

8.5 Planted fault
-----------------

The fault band_order (``tests/faults/band_order.patch``) wires the macro's b1
and b2 to the core's b2 and b1 in ``spice/armtank.spice``, a slip in the order
of the core's pins. Codes 2 and 3 then switch the bank's largest unit and
codes 4 and 5 its middle one.

A model bench run on a worktree of commit b311666 with the patch applied
(``signoff sim signoff/armtank.toml model --corner tt``, 2026-12-25) read the
eight frequencies of section 8.3 in another order, 2.3762 GHz in band 2 and
2.4955 GHz in band 4 among them. order_errors was 1 (band 3 below band 4),
so band_order was missed, while the model row was met at 0.0553%. signoff's
faults check reruns the band_order row on a patched copy in every CI run. The
faults check itself was not run for this section.

8.6 Design failures met
-----------------------

vtune stepped inside one run
   Cause: the first bench stepped vtune through its five values in one
   transient a band, to share the start-up. The 1 kOhm source charges the
   varactor well slowly, and 6 ns after each step the frequency was still
   0.3% to 0.8% from that of a separate run. Fix: one transient a point,
   started near its final swing by the kick.

Transient step
   Cause: a 5 ps step read band 3 0.13% lower than the 2 ps step of the
   coverage bench. Fix: 2 ps, as in coverage.

Varactor capacitance at the tank frequency
   Cause: a first sweep of one varactor cell at 2.4 GHz, with both gates
   driven together, read 221 fF to 249 fF with a peak near -0.3 V, because
   the common-mode current crossed the well resistance. The same cell reads
   274 fF to 797 fF at 1 MHz. Fix: the sweep runs at 1 MHz.

Extra div4 edges in Icarus
   Cause: each div4 edge was a forked thread that compared a ticket, copied
   into an automatic variable of the scheduling task, with the latest one.
   Icarus shares a task's automatic variables among the threads that it
   forks, so a stale thread saw the new ticket and toggled div4, one extra
   edge at each band change (0.05% over 1000 div4 periods). Declarations
   inside the fork are evaluated when the thread starts in Icarus and are
   refused by Verilator. Fix: the due time of the next edge and a pending
   flag are module variables, and a woken thread toggles div4 only if that
   edge is still pending and due.

disable fork in Verilator
   Cause: waiting for the next edge or a retune with fork and join_any,
   followed by disable fork, slowed Verilator more and more as the run went
   on (2 us in 0.013 s, 20 us in 4.3 s). An edge scheduled as a nonblocking
   assignment with an intra-assignment delay gave no div4 edge after a band
   change in Verilator. Fix: neither is used.

8.7 Open items
--------------

- The model starts at full swing on the enable edge, where the macro takes
  about 10 ns (startup row), and a band change takes effect at once, where
  the bank settles in up to 13.5 ns (band_step row).
- The amplitude and common mode of each band are those at VDD/2 and are held
  over vtune.
- The model is fitted and compared at tt alone, as the model row asks.
- With en high and the tank dead the macro's prescaler runs free, which the
  production screen of section 4.6 rejects. The model's div4 stops whenever
  its tank is dead, so the model does not reproduce that case.


9 Counter flow
==============

9.1 Design
----------

The counter goes through the stock OpenROAD-flow-scripts flow on the
platform ihp-sg13g2 by one script, ``flow/counter_flow.sh``, which
``make counter-flow`` and the bench counter_flow call. The script empties
build/counter_flow, runs the flow from synthesis to the finished layout with
three threads, and then times the routed layout in one OpenROAD session for
each Liberty corner. It prints the three figures of the specification's rows
logic_setup, logic_hold and logic_route, and stops with an error when the
flow stops or a figure cannot be read. Every output of the flow stays under
build/, so FLOW_HOME may be read-only.

The files of the flow are listed below.

==================================  ==================================================
File                                Content
==================================  ==================================================
flow/freq_counter/config.mk         flow settings
flow/freq_counter/constraint.sdc    clocks, ports, derate and crossings
flow/freq_counter/synth_keep.tcl    maps the clk_upper inverter before ABC
flow/freq_counter/clock_inverter.v  techmap of that inverter to sg13g2_inv_1
flow/freq_counter/pre_cts.tcl       keeps the inverter through clock tree synthesis
flow/freq_counter/post_cts.tcl      reads the SDC again on the built tree, then repairs
flow/freq_counter/make_tracks.tcl   routing tracks on the cell grid
flow/freq_counter/fastroute.tcl     global routing layers and adjustment
flow/counter_sta.tcl                timing of the routed layout at one corner
flow/counter_figures.py             figures from the timing logs and route reports
==================================  ==================================================

9.2 Flow settings
-----------------

The settings that depart from the platform's defaults are given below.

==========================  ====================  ===================================================
Setting                     Value                 Reason
==========================  ====================  ===================================================
CORNERS                     slow fast             repair sees the platform's SLOW_LIB_FILES
                                                  (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C)
SETUP_SLACK_MARGIN          0.05 ns               margin against the one-corner timing of 9.4
HOLD_SLACK_MARGIN           0.05 ns               as above
CTS_CLUSTER_SIZE            8                     the Liberty fanout limit of 8 binds the tree
CTS_BUF_DISTANCE            100 um                buffering of the tree roots
SKIP_CTS_REPAIR_TIMING      1                     repair runs in POST_CTS_TCL instead
POST_CTS_TCL                post_cts.tcl          port budgets against the built tree before repair
PRE_CTS_TCL                 pre_cts.tcl           see 9.6
SYNTH_CANONICALIZE_TCL      synth_keep.tcl        see 9.6
MAKE_TRACKS                 0.48 um x, 0.42 um y  Metal1 to Metal5 on the cells' grid
FASTROUTE_TCL               adjustment 0.3        global routing on Metal2 to Metal5
FILL_CELLS                  fill_1, fill_2        no decap cells
CORE_UTILIZATION            35%                   40% after repair and the clock tree
NUM_CORES                   3                     the script's default
==========================  ====================  ===================================================

The SDC sources signoff's ``/opt/signoff/sdc.tcl`` for at_mean_arrival, so
the flow needs signoff installed. Before the clock tree is built the port
delays count from the clock itself, and from the mean clock arrival at the
clk_ref registers after it.

9.3 Constraints
---------------

The clocks are listed below. Every clock has an uncertainty of 0.05 ns for
setup and 0.02 ns for hold, and every cell and net delay is derated by 0.95
early and 1.05 late.

=========  ==========================  =========  ===========================================
Clock      Source                      Period     Note
=========  ==========================  =========  ===========================================
clk_div    port clk_div                1.379 ns   a quarter of 2.9 GHz, the highest tank
                                                  frequency that the prescaler must divide
clk_ref    port clk_ref                50 ns      the tester's 20 MHz reference
clk_upper  clk_upper_inverter/Y        2.758 ns   generated, clk_div divided by 2
=========  ==========================  =========  ===========================================

clk_upper is declared on the inverter after count_bit0 and not on the flop's
own output, which crashes the tree builder. Its latency runs from clk_div
through the flop's clock-to-output arc and the inverter.

The ports are constrained as follows.

===================  ===========================  =======================================
Port                 Delay                        Drive or load
===================  ===========================  =======================================
clk_div              clock                        0.35 ns transition, the specification's
                                                  slowest div4 edge
clk_ref              clock                        sg13g2_buf_4
test_en, window      1.0 ns to 10.0 ns, clk_ref   sg13g2_buf_4
rst_n                0 ns, clk_ref                sg13g2_buf_4
count, done          0 ns to 10.0 ns, clk_ref     10 fF
===================  ===========================  =======================================

Each crossing has a bound that ignores clock latency and no hold check, as
listed below, where the fast counter is count_bit0 with count_upper. Every
path between two of the three clocks falls under one of these exceptions,
which was checked by listing the paths between each pair of clocks.

==================================  ========  ================================================
Path                                Bound     Why it is safe
==================================  ========  ================================================
gate to gate_sync[0]                1.379 ns  first stage of a two-flop synchroniser
clear to the fast counter and       25 ns     the clear is released at ARM, one reference
gate_sync resets                              period before the gate opens, while the D
                                              input of every flop it clears is 0
fast counter to count               25 ns     sampled one reference period after the gate
                                              fell, and the fast counter stops within three
                                              div4 cycles (4.1 ns at 725 MHz)
rst_n to the reset synchroniser     1.379 ns  both edges pass two flops of clk_ref
==================================  ========  ================================================

9.4 Timing at one corner
------------------------

With both corners in one session, a generated clock's latency mixes them,
so the script gives each corner its own OpenROAD session. The session reads
that corner's Liberty from the platform, 6_final.odb and the flow's
parasitics (6_final.spef, OpenRCX with the platform's rules), and then the
committed SDC with ``clock_tree_built`` set. The SPEF is read again after the
SDC, because OpenSTA times a load set after the parasitics wrongly until
they are read again. Any finding of check_setup (an unconstrained endpoint,
an unclocked register, a loop) stops the run.

The figures are defined as follows:

- setup_slack_ns is the worst slack of the setup, recovery, max-delay and
  minimum pulse width checks over both corners.
- hold_slack_ns is the worst slack of the hold and removal checks and of the
  clear race below, over both corners.
- violations is the sum of the violations in the router's DRC report
  (5_route_drc.rpt, which must agree with the route metrics), the nets of
  two or more pins without wire in 6_final.spef, the nets whose resistor
  network leaves a pin unconnected, and the routed nets missing from the
  SPEF.

The edge that loads count in the STOP state also raises the clear, which
resets the fast counter through its reset-to-output arcs. OpenSTA skips
those arcs by default, so this hold check would not be timed. The script
enables them for the one check from the clear register through the fast
counter's outputs into count (the clear race). It leaves them off
elsewhere, because every other path through a reset arc starts a crossing
that the synchronisers handle.

9.5 Results
-----------

The figures below come from one run of ``make counter-flow`` on commit
3f1a003 with the SDC of the next commit (the clear also resets the gate
synchroniser, and the clk_div reset synchroniser is gone), from an empty
build/counter_flow, on 2026-12-25 15:29 UTC. It took 82 s of wall time and
109 s of CPU time (91 s user, 18 s system) on a shared machine. ``signoff
sim signoff/armtank.toml counter_flow --corner tt`` reads the same three
figures and judges the rows logic_setup, logic_hold and logic_route.

===================  ==========  ==========  ===========
Figure               slow        fast        Row figure
===================  ==========  ==========  ===========
setup                0.517 ns    1.023 ns
minimum pulse width  0.459 ns    0.586 ns    0.4586 ns
hold                 0.241 ns    0.090 ns    0.0902 ns
clear race           1.008 ns    0.408 ns
violations                                   0
===================  ==========  ==========  ===========

The critical paths are listed below.

==================  ========================================================  ========
Check               Path                                                      Slack
==================  ========================================================  ========
pulse width, slow   gate_sync[1] clock pin, high phase of clk_div             0.459 ns
setup, slow         count_upper[1] to count_upper[18] on clk_upper, the       0.517 ns
                    19-bit increment
setup, slow         count_bit0 to itself on clk_div, the toggle               0.573 ns
hold, fast          rst_ref_sync[0] to rst_ref_sync[1] on clk_ref             0.090 ns
hold, fast          gate_sync[0] to gate_sync[1] on clk_div                   0.102 ns
clear race, fast    clear through the fast counter into count                 0.408 ns
==================  ========================================================  ========

The detailed router left no violation, and all 324 nets of the SPEF are
connected. The first run of the flow (commit bebe4cc, with the clk_div reset
synchroniser) gave 0.453 ns, 0.097 ns and 0 violations on 328 nets, and the
flow's own last report, with both corners in one session, gave the same
setup and hold slack as the one-corner timing there.

The platform's Liberty files are revision 0.1.3 of the kit's, and the
installed kit carries revision 0.1.4. Timed with the kit's own slow and fast
files, the layout of commit bebe4cc gave 0.410 ns of setup slack (the increment path),
0.452 ns of pulse-width slack and 0.096 ns of hold slack, so the rows hold
with either revision. The div4 domain, with its toggle path at 0.573 ns of
slack at the slow corner, answers the Armtank design review, row 13, where a
nibble increment needed about 1.6 ns against 1.379 ns.

9.6 Failures met
----------------

Clock tree builder crash
   Cause: the stock cts.tcl runs repair_clock_inverters before the tree is
   built. It replaced the clk_upper inverter by 19 copies, one beside each
   upper flop, and deleted the pin that clk_upper is declared on, so
   clock_tree_synthesis stopped with signal 11. Fix: pre_cts.tcl sets
   dont_touch on clk_upper_inverter.

clk_upper used as data
   Cause: ABC mapped ~count_bit0 once and used the inverter's output both as
   clk_upper and in the load logic of count[0], and the net lost its name, so
   the SDC could not find the inverter. Fix: synth_keep.tcl maps the
   inverter to sg13g2_inv_1 under the name clk_upper_inverter before ABC
   runs, so ABC sees its output as an opaque input and clk_upper drives
   only the upper bits' clock pins.


10 Phase-noise estimate
=======================

10.1 Method
-----------

ngspice has no periodic noise analysis, so the phase noise at 1 MHz offset is
an estimate. The noise bench (``benches/noise.sp`` with
``benches/noise_post.py``) runs the whole macro at the centre code (band 3,
vtune = VDD/2) with its loads. A 30 ns transient gives the oscillation
frequency f0 and the differential peak swing A. An AC run of a second coil
instance alone (its n end grounded, as the coil synthesis states its Q) gives
the coil impedance R + jX at f0, so Q = X/R and the coil's parallel loss is
Rp = (R^2 + X^2)/R. A .noise run at f0 then gives the differential output
noise density of every source at the operating point. The noise factor F is
the total noise power over the noise power of the coil's own resistors, and
Leeson's form gives

   L(1 MHz) = 10 log10( 2 F k T / Psig * (f0 / (2 Q * 1 MHz))^2 ),
   Psig = A^2 / (2 Rp).

The estimate leaves out flicker upconversion and the tail current's noise,
which reaches the tank only through the switching of the pair. The small
signal at the balanced operating point also keeps the pair at its full
transconductance, where in oscillation it is switched off for part of each
cycle, so F is high. The bench fails if a coil resistor or any poly resistor
(rppd) makes no noise in .noise, and it counted 19 rppd that do.

10.2 Result
-----------

``signoff sim signoff/armtank.toml noise --corner tt`` of 2026-12-25 14:38
UTC on the extracted core read the figures below.

=======================  ====================
Figure                   tt
=======================  ====================
f0                       2.4355 GHz
swing A                  775.6 mV
coil R + jX at f0        2.771 + j28.58 Ohm
coil Q                   10.31
noise factor F           6.63
pn_1mhz_dbc              -121.2 dBc/Hz
=======================  ====================

The pair's PMOS and NMOS devices give most of the noise (about 50% and 30%
of the noise power), the coil's series resistance about 15%, and the
varactor cells most of the rest. The stretch row's -110 dBc/Hz is met by
11 dB on this estimate.

10.3 Design failures met
------------------------

1. The first .noise run gave no noise plot and no error. Cause: the input
   source named in .noise (Vtune) had no AC value, and ngspice aborted the
   analysis with "ac input not found" only in one order of the control
   commands. Fix: Vtune carries ``ac 1``. Its AC value does not reach the
   output noise, which is referred to no input.
2. A ``save`` of the transient's nodes before .noise left the noise plots
   empty. Fix: the bench saves nothing and lets every analysis keep its own
   vectors.
