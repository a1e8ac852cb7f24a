# Armtank

Armtank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for radio SoCs. It covers
2.28 to 2.60 GHz without calibration, with the band code chosen on the part,
from a 1.14 to 1.26 V supply over -40 to 85 C. A complementary cross-coupled
pair drives a tank made of an off-core octagonal TopMetal2 spiral, a 3-bit
binary MIM bank and an accumulation-mode MOS varactor pair, and a PMOS mirror
sets the tail current from a 50 uA reference. A two-stage CML divide-by-four
prescaler and a CML-to-CMOS stage give div4, and a test-mode counter in
SystemVerilog counts div4 over a window of reference-clock cycles, so a tester
with a 20 MHz clock reads the frequency as a number. The spiral is synthesized
by evolutionary search.

```
            iref   en                      band[2:0]   vtune
              |     |                          |         |
          +---v-----v---+   tail   +-----------v---------v----------+
          | tail_mirror |--------->| cross_pair   cap_bank  varactor |  vco_core
          +------+------+          +----------+---------------------+
                 | ipre                  outp | outn
                 |                 +----------+----------+
                 |                 |   coil (pi model)   |  off core
                 v                 +----------+----------+
        +----------------+   vbn   +----------v----------+   +-------------+
        | prescaler_bias |-------->| prescaler (2 x /2)  |-->| cml_to_cmos |--> div4
        +----------------+   vcm   +---------------------+   +------+------+
                                                                    | clk_div
                  clk_ref, rst_n, test_en, window[1:0] --> freq_counter --> count[19:0], done
```

## 1 Results

The table below gives the figures of the specification's rows and of the
project's own rows. The VCO core is drawn and simulated on its extraction
(Magic's wiring capacitance with the kit's varactors put back), the prescaler
chain on its schematic with estimated wire loads, the coil as its synthesized
pi model and the counter in d_cosim. Every figure comes from one CI run of
2026-12-26 (`.ci/run` on a clean clone of commit 7fead2b, armtank SIGNOFF
PASS and vco_core SIGNOFF PASS), at the four corners of the specification
and ss_hot_lowcap, which crosses the MIM error against the varactor oxide
error and bounds the low end of the coverage. The worst corner is named, and
the margin is taken against the limit.

| Row | Limit | Figure | Worst corner | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| coverage_low | at most 2.28 GHz | 2.1955 GHz | ss_hot_lowcap | 3.7% | extracted core | met at every corner |
| coverage_high | at least 2.60 GHz | 2.6893 GHz | ff_cold | 3.4% | extracted core | met at every corner |
| swing | at least 400 mV | 538.6 mV | ss_hot | 35% | extracted core | met |
| startup | at most 50 ns | 10.41 ns | ss_cold | 39.6 ns | extracted core | met |
| divide_core | 0 failures | 0 | every corner | | extracted core | met at every corner |
| divide_drive | 0 failures | 0 in 20 mismatch samples | ss_hot, ss_cold | | schematic prescaler | met |
| function_typical | 2.28 to 2.60 GHz | 2.4346 GHz | tt | 6.8% and 6.4% | extracted core | met |
| count | at most 2 | 0.731 | tt | 1.27 counts | extracted core | met at every corner |
| power | at most 8.4 mW | 5.047 mW (analog 4.750, counter 0.298) | tt | 40% | extracted core | met |
| model | at most 1% | 0.0465% | tt | 95% | model against extracted core | met |
| phase_noise (stretch) | at most -110 dBc/Hz | -121.2 dBc/Hz, an estimate | tt | 11.2 dB | extracted core | met |
| logic_bench | 0 failures | 0 | | | RTL with the VCO model | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL | met |
| logic_setup | at least 0 ns | 0.4586 ns | slow | 0.4586 ns | routed counter | met |
| logic_hold | at least 0 ns | 0.0902 ns | fast | 0.0902 ns | routed counter | met |
| logic_route | 0 violations | 0 | | | routed counter | met |
| band_step (own) | at most 20 ns | 8.60 ns | ff_cold | 11.4 ns | extracted core | met at every corner |
| band_order (own) | 0 order errors | 0 | tt | | extracted core | met |
| stress (own) | at most 1.6 V | 1.428 V (bit-1 plate tie, gate to source, band 7 to 0) | ff_cold | 0.172 V | extracted core | met at every corner |
| core_amplitude (own, vco_core) | at least 400 mV | 538.6 mV | ss_hot | 35% | extracted core | met at tt, ss_hot, ff_cold |

The bank's own corners ff_cold_highcap, ss_cold_lowcap and ss_cold_fastpass
left CI and run in `make crossings` (section 2), with stress, band_step and
coverage on the extracted core. Its run on commit dfd1394 (2026-12-26
06:46 UTC, the same circuits and benches as the CI run) read stress 1.418 V
at ff_cold_highcap, band_step 8.92 ns at ff_cold_slowpass and ff_cold_highcap,
and the coverage ends below, each within its row (design notes, section
1.4.1).

The coverage margin at each corner is given below, from the CI run, and from
the crossings run where marked.

| Corner | Low end | Margin | High end | Margin | Run |
|---|---|---|---|---|---|
| tt | 2.1116 GHz | 7.4% | 2.8002 GHz | 7.7% | CI |
| ss_hot | 2.1047 GHz | 7.7% | 2.8859 GHz | 11.0% | CI |
| ss_cold | 2.0884 GHz | 8.4% | 2.8153 GHz | 8.3% | CI |
| ff_cold | 2.0921 GHz | 8.2% | 2.6893 GHz | 3.4% | CI |
| ss_hot_lowcap | 2.1955 GHz | 3.7% | 2.8893 GHz | 11.1% | CI |
| ff_cold_highcap | 2.0175 GHz | 11.5% | 2.6866 GHz | 3.3% | crossings |
| ss_cold_lowcap | 2.1708 GHz | 4.8% | 2.8184 GHz | 8.4% | crossings |
| ss_cold_fastpass | 2.1712 GHz | 4.8% | 2.8191 GHz | 8.4% | crossings |

The band that holds a given frequency differs between parts and corners, so
band[2:0] is chosen on the part, for example by the PLL's band search, and
chosen again after the temperature has moved. A band chosen at one end of the
temperature range does not hold every frequency at the other end (datasheet,
section 4.1).

The same CI run caught the four planted faults: prescaler_clock_phase
(divide_drive), band_order (band_order), counter_carry_edge (logic_bench) and,
in vco_core, bank_plate_open (LVS). The phase-noise figure is an estimate from
.noise at the operating point, the coil's Q and Leeson's form (design notes,
chapter 10). The counter's rows run on the RTL (logic_bench in Verilator
around the real-number model, logic_reset in Icarus) and on the routed
counter (the three timing and route rows). The stress row takes the peak of
VGS, VGD, VGB, VDS, VDB and VSB over every MOS device of the macro at
vtune = VDD, through an en rise in band 0 and a band change from 0 to 7 and
back, each with at least 20 ns after it, against the 1.6 V of the kit's model
cards (design notes, section 5.7).

signoff's own table labels the armtank rows "met on the schematic", because
the prescaler chain is not drawn. Its run footer lists the cells simulated
from their schematics, and vco_core is not among them.

The CI run took 866 s (14.4 minutes) after installation on 8 cores with
nothing else running, and 69.0 CPU minutes in all (`time bash .ci/run`:
68.1 user, 0.9 system). A later clean-clone run of commit 0f5e198, whose
benches read the same figures, took 869 s and 74.4 CPU minutes, and the run
of commit 7f68671 right after it on the same idle machine took 1596 s and
164.6 CPU minutes. The runs and the per-bench times are given in the design
review, section 2.

The three logic timing and route rows were also read by one run of `make
counter-flow` on commit db9e2f7 (2026-12-25 17:11 UTC, 65 s), with the same
figures (design notes, section 9.5), in which the counter was routed by the
kit's stock OpenROAD flow and timed at the slow and fast Liberty corners with
a 5% derate.

## 2 Use

Set up and run the whole circuit at the typical corner (the frequency of every
band at both vtune ends, swing, power, and the count against the transient
frequency):

```
make typ
```

The four benches run side by side. A line is printed as each starts and as
it ends, with its wall time and exit status, and each bench's output goes to
its own log and folder in build/typ (build/typ/whole.log, build/typ/whole).
The target fails if any bench fails. From a fresh clone of commit 690e852 on
2026-12-25, `make typ` took 527 s (8.8 minutes): 51 s to build the kit
overlay, the Python environment, the counter and the drawn core, then swing
103 s, coverage 202 s, whole 326 s and power 475 s. The 8-core machine was
shared with other simulations at the time. The drawn core and its extraction
are made again only when their inputs change, so a later `make typ` or
`make sim` starts its benches within seconds.

Run the tests and then sign-off on every configuration in `signoff/`:

```
make check
```

`make corners` runs every bench at every corner, and `make sim BENCH=swing
CORNER=ss_hot` runs one bench at one corner. `make model` fits the
real-number model to the macro at tt, writes the fit into
`model/armtank_vco_table.svh` with the run that made it, and prints the
model and band_order rows. `make coil` synthesizes the
spiral of the product (target L=1.87n Q=10 F=2.4G) and writes
`spice/coil.spice`; other targets are given as in `make coil L=2.0n Q=10
F=2.4G`. `make layout` draws the core in Magic, measures LU.b and the
wide-line spacing with the project's own script, signs the core off
(`signoff/vco_core.toml`) and resimulates coverage and swing at tt on the
extracted netlist against the schematic. `make mc` runs the rows that depend
on matching with fixed-seed mismatch samples, and `make crossings` runs each
block's shortest bench at corners between the locked ones, with stress,
band_step and coverage at the bank's own corners (ff_cold_highcap,
ss_cold_lowcap and ss_cold_fastpass). Neither is part of CI, and their logs
are left in build/mc and build/crossings. `make crossings` is run again
whenever the bank or the tank wiring changes. `make
counter-flow` takes the counter through the stock OpenROAD flow in
build/counter_flow and prints the three logic figures, as the bench
counter_flow does in CI. `make datasheet` makes the datasheet's runs in
build/datasheet and writes `doc/datasheet.rst` and its plots from them. CI
runs `.ci/run`, which installs what the project needs and calls `make
check`.

`make test-rtl` runs the counter's boundary testbench, `make counter-bench`
its own bench around the VCO model and `make counter-reset` its reset test.
A tester screens a part by its counts at bands 0 and 7 at vtune = VDD/2, as
in the following example with a window of four reference cycles. The script
prints `screen: pass` and exits with 0 for a good part, and rejects a dead
tank, whose free-running prescaler does not follow the band.

```
python3 ate/ate_screen.py --band0 135 --band7 109 --window 4
```

`make ate BAND=5` runs the whole circuit at tt with that band code at
vtune = VDD/2 and prints the count against div4's frequency over the gate
times the gated 200 ns, and the error. `make ate SCREEN=1` runs bands 0 and
7 side by side and applies the screen to their counts. A band outside 0 to 7,
or no band, stops the target before anything is built or run. `make
power-full` simulates the macro and the counter as transistors in one
transient at tt (about half an hour of one core) beside the power bench's two
runs, and prints both totals.

## 3 Tools

The project needs the following tools, installed on the build machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator | the counter in the whole-circuit bench (through ngspice's vlnggen), the counter's own bench around the VCO model, and the model's testbench |
| Icarus Verilog | the counter's boundary testbench and reset test, the model bench and the model's testbench |
| Yosys with read_slang | the counter on sg13g2_stdcell for the power bench |
| OpenROAD-flow-scripts and OpenROAD ($FLOW_HOME) | the counter's flow, routing and timing |
| Python 3 with numpy, scipy, matplotlib, pytest and klayout | coil synthesis, measurement scripts, the model fit, the datasheet's plots, the layout rule script and tests |
| Magic 8.3 and netgen | the drawn core, its extraction, and signoff's LVS |
| KLayout with its Python module ($PYTHON_EXE) | the kit's varactor cell, DRC and the layout rule script |
| IHP SG13G2 PDK under /opt/pdk | device models and standard cells, through the kit overlay below |

The project runs on the installed kit with one update. The kit's
sg13_hv_svaricap carries a well-to-substrate diode card (dsubw) with
vj = 0.1 V, whose junction potential crosses zero at 52.5 C, so every
transient with the varactor well biased stops at its first time point at
85 C. The kit's maintainers set that card's vj to 0.3357 V, the value of the
kit's other n-well junctions (IHP Open PDK, "Bring svaricap nwell-psub diode
vj parameter in size to allow 125degC"). `make kit` builds `build/kit`, which
links to the installed kit everywhere except the two svaricap model files,
copied with that one parameter changed by `kit/svaricap_dsubw_vj.patch`, and
the Makefile points PDK_ROOT at it for every target that simulates. A kit that
already carries the fix is linked as it is, and one whose card is in neither
form stops the build. `make sim BENCH=coverage CORNER=ss_hot` runs one bench
at one corner; `signoff sim` outside make needs `PDK_ROOT=$PWD/build/kit`.

## 4 Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block; coil.spice is generated by `make coil` |
| rtl/ | freq_counter.sv and its d_cosim wrapper |
| flow/ | the counter's synthesis for the power bench and its netlist writer, and its OpenROAD flow (settings, SDC, hooks, timing, figure reader) |
| model/ | the real-number VCO model and its fit; armtank_vco_table.svh is generated by `make model` |
| coil/ | coil synthesis (Python) and the SG13G2 metal stack |
| benches/ | ngspice benches and the scripts that measure their output |
| layout/ | the core's Magic script and its helpers (varactor cell, EXTBlock, plot, band shift), the extraction and the layout rule measurement |
| ate/ | the production test and the dead-tank screen |
| kit/ | the kit update and the overlay script of `make kit` |
| tests/ | pytest tests, the counter testbenches, cases and planted faults |
| signoff/ | the locked limits, the configurations (armtank, vco_core) and the pending list |
| doc/ | design notes, the design review, the generated datasheet and its generator (doc/datasheet/) |

## 5 Status

Every row of the specification and every own row is met in the CI run of
section 1, and the four planted faults are caught. `signoff/pending`, which
CI prints, holds no row.
