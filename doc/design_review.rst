.. ============================================================================
.. design_review.rst   review of the Armtank plan and its coverage
.. ============================================================================

=========================
Armtank design review
=========================

1. Result
=========

The plan was reviewed before design work against the customer specification
and the locked limits, by working concrete failing cases through it by hand.
A second reading of the plan added two cases (rows 8 and 9), a review of the
first landing added rows 10 to 16, and a review of the plan beyond the
specification added row 17. Rows 18 to 24 of that review concern the
quadrature version and the assembled macro, which are not built yet, so they
are not in the table. A review of the biased bank and the CI time added rows
25 to 29. Each row below gives the failing case, its severity, the fix taken
into the design, and the bench, test or run that covers it. Row 30 was found
by the stress bench while the bank of rows 25 and 27 was being checked.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cross-coupled pairs sized for a loop gain of 2.5 hold several hundred
       fF, far above the 90 fF first budgeted, so band 0 at vtune = VDD ends
       below 2.60 GHz at every corner.
     - high
     - Pairs sized first for headroom. Their measured capacitance (789 fF at
       tt, 828 fF at ff_cold, 28 fF over the 800 fF budget line) closes the
       budget, and the varactor takes the remainder. Its span is 0.8 of its
       least capacitance, 2.6 to 3.9 LSB steps at every corner, so the bands
       overlap.
     - cross_pair .ac run benches/sizing/pair_cap.sp at tt and ff_cold
       (design notes, section 1.2.2); coverage bench at every corner.
   * - 2
     - At minimum length the slow-corner thresholds add to more than the
       1.14 V supply, so the pairs sit below threshold at ss_cold and the tail
       leaves saturation at ss_hot.
     - high
     - Pair lengths chosen from a DC sweep: NMOS at 0.30 um and PMOS at
       0.13 um put the pair gate-source sum at 1.25 mA at 1.036 V (ss_cold)
       and 0.913 V (ss_hot), below VDD - 0.10 V; PMOS n-well on the tail
       node. The tail sits at 0.137 V at rest at ss_cold and recovers its
       current once the core oscillates.
     - Gate-source sweep benches/sizing/pair_vgs.sp at ss_cold and ss_hot and
       tail operating point benches/sizing/tail_settle.sp (design notes,
       sections 1.2.1 and 1.2.4); startup at ss_cold; swing at ss_hot.
   * - 3
     - A 50 uA reference slews the large tail gate too slowly, and the 1 mV
       kick decays meanwhile, so start-up exceeds 50 ns.
     - high
     - 1:4 NMOS pre-mirror feeding 200 uA into the PMOS diode, with a 10 ns
       budget for the tail gate; the kick's decay is budgeted from the
       enable edge.
     - startup bench at ss_cold, printing the tail settling time and the time
       to 90% of the final swing.
   * - 4
     - The whole-circuit run ended before done could rise, so the count was
       never read and the count row could not run.
     - high
     - Sequence and the N + 2 clk_ref latency from test_en to done fixed in
       the counter; the whole bench runs 450 ns, reads the count at done and
       fails when done is missing.
     - whole bench (count, done time, count error) at every corner.
   * - 5
     - div4 drove only the cosimulation bridge, which has no capacitance, so
       slow div4 edges into the real counter clock load went unseen.
     - medium
     - div4 loaded with the counter's clock input as kit cells plus pin and
       wire capacitance; cml_to_cmos sized for 20% to 80% edges of at most
       0.35 ns.
     - div4 edge time printed by divide_drive and whole; flow pulse-width
       check when the flow is built.
   * - 6
     - Simulating the counter as transistors in one transient with the tank
       exceeds the 30-minute run limit, and the counter draws about 0.8 mA.
     - medium
     - Power bench as two transistor runs (analog macro in test mode, then
       the synthesized counter alone for 30 div4 cycles) and their sum; power
       budget raised to 6.6 mW.
     - power bench at tt.
   * - 7
     - The CI time estimate left out the coil synthesis, the core layout
       checks and the longer whole bench.
     - medium
     - Added to the estimate (about 105 CPU minutes).
     - Per-bench times of the first full CI run (section 2).
   * - 8
     - Coverage relied on the MIM and varactor-oxide errors cancelling. With
       slow transistors and low MIM (or fast transistors and high MIM) they
       add, and the lowest (highest) frequency leaves the range.
     - high
     - Tuning range budgeted with the two errors adding: the first bank
       reached only 2.16 to 2.66 GHz at tt, so the MIM units grew to 14 um and
       the varactor to five cells. The crossed cases are corners of the
       project's configuration (ss_hot_lowcap and ss_cold_lowcap with low MIM,
       ff_cold_highcap with high MIM), where every row without corners of its
       own runs.
     - coverage, divide_core and whole at the three crossed corners, on the
       kit overlay of row 10 at ss_hot_lowcap.
   * - 9
     - A look-ahead carry registered with the enable of the cycle before adds
       16 when the gate closes while the low nibble reads 15 (0x7F read as
       0x8F).
     - high
     - Each nibble carry is the AND of registered full flags with the enable
       of the cycle in which it is applied.
     - Counter boundary testbench stopping the count at every low-nibble
       value and at 0xFF, 0xFFF and 0xFFFF. The nibble carries went with the
       redesign of row 13, and the planted fault counter_carry_edge covers
       the carry into the upper bits.
   * - 10
     - The installed kit's sg13_hv_svaricap well diode (vj = 0.1 V) stops
       every transient with the varactor well biased above 52.5 C, so
       coverage, swing, divide_core and count could not run at ss_hot and
       ss_hot_lowcap.
     - high
     - Kit overlay with the kit maintainers' fix (vj = 0.3357 V), built by
       make kit; every simulation target points PDK_ROOT at it.
     - coverage, swing, divide_core and count at ss_hot and ss_hot_lowcap in
       CI; tests/test_kit_overlay.py shows that the overlay differs from the
       kit in that parameter alone.
   * - 11
     - A band change from 0 to 7 while oscillating settled only after tens of
       nanoseconds (50 ns to 0.1% at tt in the band_step bench), because the
       off plates sat at VDD and weak pull-downs had to discharge them before
       the switch conducted. A tester that sets band and test_en together
       counts an unsettled tank.
     - high
     - Strong plate pull-downs, which conduct only beside a conducting
       switch, and a PMOS pull-up pair that an RC-delayed copy of the bit
       opens for about 5 ns after the bit falls. The weak hold pull-ups stay.
     - band_step bench and own row band_step (at most 20 ns) at every corner.
   * - 12
     - The NMOS pair's 50 um fingers carry a distributed gate resistance of
       about 100 Ohm a device with one contacted end, which the kit model and
       a capacitance-only extraction never see.
     - medium
     - 25 um fingers with both gate ends contacted: 6.9 Ohm and 4.2 ps at the
       worst-case sheet resistance, 1.1% of the period at 2.6 GHz. The
       headroom sweep was rerun at that width and costs 16 mV.
     - Design notes, section 1.2.5 and the sweep of 1.2.1; swing and
       coverage on the extracted core.
   * - 13
     - At the slow Liberty corner a nibble increment with carry look-ahead
       on div4 takes about 1.6 ns with the 5% derate against 1.379 ns at
       725 MHz, so the counter's setup row cannot close.
     - high
     - Only count bit 0 (a toggle flop with its enable) and the gate
       synchroniser run on div4. The inverse of bit 0 clocks the upper 19
       bits at half the div4 rate, with the generated clock declared on that
       inverter.
     - counter_flow at the slow and fast corners with the derate: 0.453 ns
       of setup-side slack (0.587 ns on the toggle path) and 0.097 ns of
       hold slack (design notes, section 9.5).
   * - 14
     - With the tank dead and en high the prescaler runs free, so a window
       of four reads 113 to 136 counts, inside a good part's range.
     - high
     - A production screen reads bands 0 and 7 at vtune = VDD/2 and checks
       their count ratio against the tuning table, which a free-running
       prescaler does not follow.
     - Whole-circuit runs at tt with the coil opened on a copy (126 and 125
       counts at bands 0 and 7), and tests/test_ate_screen.py, in which that
       pair fails (design notes, section 4.6).
   * - 15
     - test_en dropped and raised inside a window was ignored, so the count
       mixed two bands, and with en low after a measurement the next
       measurement returned the old count with done set.
     - medium
     - test_en low returns the control to idle and clears done. The fast
       counter and the gate synchroniser are cleared asynchronously while
       the control is idle or done.
     - counter_bench sequences with their expected counts: reset, test_en
       and en low inside a window, en low between measurements, and a band
       change just before test_en (design notes, section 4.4).
   * - 16
     - CI measured 103 CPU minutes in 24.7 minutes of wall time, set by its
       longest runs, and the drawn core, band_step and the 85 C runs add
       more.
     - medium
     - divide_core shortened to 36 ns a run, the power bench's counter run
       to 16 div4 cycles, and the configurations run side by side.
     - Per-bench and wall times of the final CI run in section 2.
   * - 17
     - A switched-off bank unit holds its plates at VDD, and they follow the
       tank through 0.92 of the swing. In band 0 at vtune = VDD the bit-0
       plate peaks at 1.681 V at ff_cold on the schematic (1.685 V at
       ff_cold_highcap, about 1.61 V at tt), so the switch's drain-to-gate
       and drain-to-bulk voltages exceed the 1.6 V of the kit's lv model
       cards. The hv cards hold drain and source to bulk at 1.6 V too.
     - high
     - The off plates are held on a bias line at 0.70 VDD (an rppd divider
       inside the bank) through the hold pull-ups, and a timed NMOS
       follower from VDD charges them after a band change and stops by
       itself near the line, so they are never driven to VDD. The off-state
       Q rose and band_step stays under 20 ns at every corner (design notes,
       section 1.4.1).
       The bias line was later replaced by the plate ties of row 25.
     - The stress bench at every corner (worst of VGS, VGD, VGB, VDS, VDB
       and VSB over every MOS device of the macro, the device named), with
       its own row at most 1.6 V, and band_step and coverage rerun with the
       plate bias (design notes, sections 1.4.1 and 5.7).
   * - 25
     - When a bit falls while the tank runs, the timed NMOS follower that
       charges the off plates conducts at every trough and charges them as a
       peak rectifier. After band 7 to 0 at ff_cold_highcap the bit-2 plate
       peaked at 1.642 V on the schematic (1.522 V extracted) and stayed near
       1.59 V for 50 ns, because the hold pull-ups discharge it with a time
       constant of about 100 ns. When a bit rises, the plates swing to about
       -0.5 V for 1 ns while the switch's gate is already at VDD, which puts
       about 1.76 V across the switch, the follower and the hold pull-up.
     - high
     - The bias line, hold pull-ups, followers and timers are gone. The
       plates of an off unit are tied to their own tank node through a
       least-width NMOS gated by the inverted bit and an rppd, so they carry
       the tank's common mode at every time and no charge builds up across
       the MIM. The rppd takes the first cycles' difference after a bit
       falls, and the pull-downs share the switch's gate, so a rising bit
       collapses the swing before the plate level falls (design notes,
       section 1.4.1). The worst device of the macro reads 1.428 V in the
       final CI run (bit-1 tie, band 7 to 0, ff_cold), against 1.816 V for
       the bank on vb over the same bench (schematic, ff_cold).
     - The stress bench through band 0 to 7 and 7 to 0 while oscillating at
       vtune = VDD, read over each event and the 20 ns after it, at every
       corner of CI on the extracted core, at ff_cold on the schematic and
       at the crossing corners (design notes, section 1.4.1).
   * - 26
     - A clean-clone CI run took 2774 s after installation and 304 CPU
       minutes on an idle 8-core machine about twice as slow as the one that
       measured 137 CPU minutes, so on two cores it would exceed CI's two
       hours.
     - high
     - Five corners in signoff/armtank.toml, the largest time step that
       keeps each figure, shorter lead-ins before each figure, and only the
       nodes that the stress bench's post script reads are saved.
     - The CPU times of the CI runs of 7f68671 and of the final commit on
       one machine, and the per-bench table of section 2.
   * - 27
     - With en low the tank discharges to about 0 V while the off plates
       stay on the bias line. When en rises in band 0 the tank's common mode
       climbs to about 0.43 V and carries the plates with it, and they relax
       only through the hold pull-ups. Extracted core: 1.726 V at ff_cold
       and 1.661 V at ss_cold, over 1.6 V for 35 ns to 45 ns after every
       enable.
     - high
     - The plate ties of row 25 hold the off plates at the tank's own level
       while en is low, so an enable moves tank and plates together.
     - The stress bench across an en rise in band 0 at vtune = VDD at every
       corner, and on the schematic at ff_cold.
   * - 28
     - band_step took its reference from the mean frequency 35 ns to 50 ns
       after the step, which hides a slow tail: a 0.2% tail with a 100 ns
       time constant shows at most 0.07% against it.
     - medium
     - The reference is the settled value of an exponential fitted to the
       frequency tail, and the run keeps more than 50 ns after the step.
     - tests/test_band_step.py, a made-up 0.2%, 100 ns tail that must read
       over 20 ns, and band_step at every corner.
   * - 29
     - Five corners drop ff_cold_highcap, the worst corner of stress,
       band_step and coverage_high, and ss_cold_fastpass, the slowest bank
       corner, while the bank is being changed.
     - medium
     - make crossings runs stress, band_step and coverage at
       ff_cold_highcap, ss_cold_lowcap and ss_cold_fastpass on the final
       core and is rerun whenever the bank or the tank wiring changes. The
       stress row keeps at least 13 mV of margin at the CI corners.
     - The crossings run on the final bank (design notes, section 1.4.1;
       README).
   * - 30
     - The stress bench's en rise found a fault outside the bank. With en
       low the prescaler's vcm divider drew no current and left vcm at VDD,
       so the AC-coupled clock gates of the first stage waited at VDD. The
       tank is near its final swing 5.5 ns to 7 ns after en rises, while the
       gates were still about 0.3 V above their running level, and the clock
       pairs reached 1.620 V gate to bulk at ss_cold on the extracted core
       (1.643 V at ff_cold on the schematic).
     - high
     - A PMOS switch takes the vcm divider off VDD and a least-width NMOS
       holds vcm at VSS while en is low, so the clock gates rise to their
       running level from below and the disabled prescaler still draws only
       leakage (design notes, section 2.5).
     - The stress bench across an en rise at every corner.
   * - 31
     - Nothing said how band[2:0] is set, so "without calibration" suggested
       a fixed band table, or one band held across temperature.
     - medium
     - Band code chosen on the part, and again after temperature changes
       (README, datasheet).
     - No bench, documents only.

2. CI time
==========

The CPU time of a clean-clone CI run (``time bash .ci/run``, empty HOME) was
measured on one 8-core machine for both commits. The runs are given below.

=========  ===================  ========================  ==============  ============
Commit     Start (2026-12-26)   Cores                     After install   CPU minutes
=========  ===================  ========================  ==============  ============
7f68671    05:43 UTC            4, pinned, 4 others busy  2401 s          144.6
7fead2b    07:16 UTC            8, nothing else running   866 s           69.0
0f5e198    08:04 UTC            8, nothing else running   869 s           74.4
7f68671    08:26 UTC            8, nothing else running   1596 s          164.6
=========  ===================  ========================  ==============  ============

The CPU minutes are user and system time. The last two runs ran one after
the other in the same conditions, and 0f5e198 took 0.45 of the CPU time of
7f68671. 7fead2b and 0f5e198 differ in the stress deck's save-list command,
in comments and in a band_step post-script change that prints the same
output, and they read the same figures, so the 7% between them is the
machine's own spread, which the two runs of 7f68671 show as well. Against the first run of
7f68671 the final runs took 0.48 and 0.51, and against the second 0.42 and
0.45.

The run time of each bench, summed over its runs at every corner of its rows,
is given below for the two runs on 8 cores that ran one after the other. The
times are wall times of runs that share the cores, taken from the times of
each run's files, and the model bench and the counter flow use more than one
core.

=====================  ===========  ===============  ===========  ===============
Bench                  7f68671      7f68671          0f5e198      0f5e198
                       runs         minutes          runs         minutes
=====================  ===========  ===============  ===========  ===============
whole                  8            50.2             5            18.5
coverage               8            30.9             5            10.0
divide_core            8            26.5             5            7.2
band_step              8            16.7             5            4.0
power                  1            8.2              1            7.4
stress                 8            6.3              5            2.7
divide_drive           20           5.3              20           5.7
swing and startup      2            2.4              2            2.1
model                  1            1.8              1            1.9
counter_flow           1            1.8              1            1.6
counter_bench          1            1.0              1            1.1
noise                  1            0.5              1            0.5
counter_reset          1            0.0              1            0.0
faults of armtank      3 faults     13.2             3 faults     11.7
core_alone (vco_core)  3            6.6              3            3.5
bank_plate_open        1            0.4              1            0.4
total                               171.8                         78.3
=====================  ===========  ===============  ===========  ===============

Five corners in place of eight cut whole, coverage, divide_core, band_step
and stress by 3/8. The time steps alone cut one run of those benches at tt
by 21% to 44% of its CPU time against 2 ps (design notes, section 5.9), and
the shorter lead-ins were not timed on their own. Where more runs than cores
are active, a run's wall time holds the time it waited, which is why the
pinned run of 7f68671 read 14.7 minutes for the prescaler_clock_phase fault
against 8.4 minutes on 8 cores. On a machine half as fast the final CI would
need about 150 CPU minutes, about 75 minutes on 2 cores.
