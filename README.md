# lubeboost

lubeboost is a synchronous split-capacitor AC-DC boost converter on IHP SG13G2 for the vibration harvester of an industrial wireless sensor node. It rectifies an electromagnetic generator with a 1 ohm source resistance at 700 Hz and presents 1 ohm back to it, so the node takes the maximum power. It runs in boundary conduction mode with a constant on-time, so its input resistance is 2L/Ton. Positive half cycles charge the rail VP and negative ones the rail VN. Both rails sit 1.3 to 1.6 V from ground and also supply the gate drivers. Control runs from VDD = 1.08 to 1.32 V over -40 to 85 C.

Every analog block is hand-written SPICE on the kit's sg13_lv and sg13_hv devices, rppd and cap_cmim. The sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim.

## Block diagram

```
 EMF  Rs=1   vi        L=2.1u, DCR=30m        vsw
 (~)--/\/\--+--o-----------UUUU----------------o--+-------------+--------------+
            |  |                                  |             |              |
           Cin |                        M1 bidirectional   M4a+M4b hv PMOS  M5a+M5b hv NMOS
           22u |                        hv NMOS, switched  stack to VP      stack to VN
            |  |                        bulk, gate clamp   (cascode at GND) (cascode at GND)
 GND -------+--)--------------------------+ GND         vp o--C1 10u    vn o--C2 10u
               |                          ^                ^  + shunt      ^  + shunt
               v                          |  power_stage: tapered drivers on VN..VP
           polarity --pol--+              +--- level_shifter x4 (phi1, en4, en5, polq)
                            \                         ^
   ontime  --done--------> sequencer (d_cosim) --phi1, phi2p, phi2n, arm, run, ro_en, polq
   (rppd I -> cmim, trim[3:0])     ^     ^
                                   | zp  | zn      en4 = phi2p and not (zp and arm)
                                 zcd_p  zcd_n      en5 = phi2n and not (zn and arm)
                                 (vsw, vp) (vsw, vn on GND..VN)
   ring_osc (gated by ro_en, current-starved) -> each detector while its rectifier may conduct
```

## Results

Every figure below comes from the schematic (transistors, no layout), from the CI run of commit 6979f10 (.ci/run on a clean clone, `signoff run signoff/lubeboost.toml`). Every whole-converter run starts with Cin at EMF/2; power holds eight switching cycles, rin six and a mismatch seed five. The first cycle starts from that initial state and never counts as settled, so the averages run from the second cycle on. None of the whole-converter figures is yet held against the tight reference run of `make reference` (gear, reltol 1e-4, a step limit of 0.5 ns): that run has not been made, so they are not yet shown to stand apart from the integration settings (signoff/pending, reference_run). Rows not met stand in signoff/pending with their reasons.

The whole-converter transient can still stop with "Timestep too small" (design notes, "Stops in clocked discharges"). Two kinds are known: Newton's method diverges in a step across the ring oscillator's and a detector's edges and the kit's PSP model returns NaN, or NaN appears right after an accepted step that ends on a sequencer output event. A stopped run gives no figure. Two step pacers in the test circuit (numerics only) hold the solver's step near 0.5 ns while the ring runs; still, 11 of the 44 converter runs of that CI run stopped, among them power at slow +1.0 V and at fast -1.0 V.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| harvest_typical (+1.0 / -1.0 V EMF) | >= 74.5% | 85.8% / 86.6% | | | met |
| harvest | >= 74.5% | 85.8% / 86.6% | stopped / 86.8% | 85.9% / stopped | pending |
| rin (six EMFs) | 0.85 to 1.15 ohm | 0.950 to 1.065 (5 of 6; -0.2 V stopped) | 0.901 to 1.052 (4 of 6; +1.0 and -0.5 V stopped) | 0.901 to 1.065 (5 of 6; -1.0 V stopped) | pending |
| turnoff | +-150 mA | -1.4 to +11.4 mA | stopped / +5.1 to +10.7 mA | -0.7 to +5.8 mA / stopped | pending |
| efficiency | >= 75% | 86.3% / 86.9% | stopped / 87.2% | 86.4% / stopped | pending |
| turnoff_mismatch (10 seeds at +1.0 V, 10 at -1.0 V) | +-150 mA | -31.0 to +45.6 mA on 15 seeds; seeds 9 and 10 at +1.0 V and 2, 8 and 10 at -1.0 V stopped | | | pending |
| control_power | <= 0.5 mW | 0.042 / 0.044 mW | | | met |
| startup | <= 10 cycles | 2 / 2 | stopped / 2 | 2 / stopped | pending |
| hv_oxide (project) | <= 3.3 V | 3.27 V | 2.98 V | 3.52 V | pending |
| offset_p (sigma, 30 seeds) | <= 3 mV | 2.60 mV | | | met |
| offset_n (sigma, 30 seeds) | <= 3 mV | 3.16 mV | | | pending |
| ontime_stability | >= 60 deg | 78.9 | 81.6 | 74.2 | met |
| ontime_startup | <= 10 us | 0.121 | 0.557 | 0.273 | met |
| crossing_overlap (project, +0.1 / -0.1 V ramp) | 0 ns | 0 / 0 ns | | | met |
| crossing_polarity (project) | >= 1 | 1 / 2 | | | met |
| supply_ramp_off (project) | <= 0.3 V | 0 V | 0.023 V | 0.0006 V | met |
| supply_ramp_rails (project) | <= 10 mV | 0 mV | 0 mV | 0 mV | met |
| efficiency_stretch (stretch) | >= 85% | 86.3% / 86.9% | | | met |
| model rows, sequencer bench and flow rows | | | | | not built, pending |

The startup figure counts cycles from the start edge with Cin already at EMF/2; the start from an open-circuit Cin is not run, because its first discharges, about 9 us at 1.0 V EMF and all of them clocked, cost more than a bench may take (records, "Cost with the step pacer").

The planted fault zcd_p_short_latch (the StrongARM's nmos latch pair at minimum length) is caught. The planted fault zcd_p_narrow_pair is a listed miss: with the pair a tenth as wide, 4 of 30 samples never trip, so offset_p gives no value rather than a failing one. That CI run ended in SIGNOFF OPEN after 90 minutes of wall time and 681 CPU-minutes on this machine's 8 cores, against aims of 30 minutes and 200 CPU-minutes. The power and rin benches print the CPU seconds of every switching cycle: in that run the first two cycles of power at typical took 285 and 180 s at +1.0 V (416 and 251 s at -1.0 V) and the later ones 47 to 70 s, against the plan's 15 (records, "Cost of each cycle").

The hv oxide row misses at the fast corner (3.52 V, in zcd_n's output shifter, which spans VN to VDD); the lv devices see up to 1.93 V at fast and 1.88 V at typical (CI run of 6979f10), above their 1.65 V rating, and have no row yet.

## Changes to the published circuit

The design follows the split-capacitor converter of *Energy Harvesting IC Design for an Electromagnetic Generator Based on the Split-Capacitor Approach* (Dancy, M.S. thesis, 2018), sections 3.1 to 3.3. Five changes were made.

| Change | Reason |
|---|---|
| L stays 2.1 uH and Ton 4.2 us, so the inductor peaks at 1 A at 1.0 V EMF | 2L/Ton = 1 ohm matches the generator |
| Gate drivers run from the split outputs, held 1.3 to 1.6 V from ground by the node's shunt load | SG13G2's 3.3 V devices cannot take a +-2.5 V drive |
| EMF limited to 1.0 V peak | keeps the switch node and the hv oxides within rating |
| The one-shot moves on chip (rppd current into cap_cmim, 4-bit trim) | no off-chip RC |
| 22 uF Cin at the generator terminals | keeps the 1 ohm source out of the charging loop, so Rin holds at every EMF |

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vi | in | -1 to 1 V | generator terminal, sensed by the polarity comparator |
| vsw | inout | VN-0.9 to VP+0.9 V | switch node, inductor end |
| vp, vn | inout | rails | output rails and drive supplies |
| vnc | supply | VN | negative supply of zcd_n, joined to vn on the board and kept apart so its current is measured |
| gnd | supply | 0 | power and signal ground |
| vdd | supply | 1.08 to 1.32 V | control supply |
| rst_n, start | in | VDD | asynchronous reset, and start on a rising edge |
| trim3 to trim0 | in | VDD | on-time trim code |

The 100 MHz sequencer clock is generated on the digital side of the co-simulation (rtl/sequencer_cosim.sv), because no analog block sees it and its edges would otherwise cost analog timepoints. The sequencer's outputs reach the analog side 10 ns after the clock edge that sets them, one clock of output registers, which is also the benches' step limit, so the co-simulator never has to cut back a step that the analog solver has taken.

## Building and testing

The project needs these tools, which come with the machine: ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog 13, Tcl 8.6, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs the whole converter at the typical corner, 1.0 V EMF, then prints the harvested power |
| `make test` | builds everything, runs the project's own tests (measurement code, sequencer testbenches) and `signoff run` on each configuration in signoff/ |

.ci/run installs the distribution packages it uses (tcl, make) and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level lubeboost.sp |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | block benches (plain decks), the whole-converter bench (converter.tcl) and its measurement code |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement code, sequencer testbenches, test inputs (cases) and planted faults |
| doc/ | design review, design notes and records |
