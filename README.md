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
                                 (vsw, vp;  (vsw, vn on GND..VN)
                                 core on VP)
   ring_osc (gated by ro_en, current-starved) -> each detector while its rectifier may conduct
```

## Results

Every figure below comes from the schematic (transistors, no layout), from the CI run of commit e02b1e0 (.ci/run on a clean clone with an empty HOME, `signoff run signoff/lubeboost.toml`). power starts at the start edge with Cin at the open-circuit EMF and runs sixteen switching cycles; rin runs nine cycles and each mismatch seed four, both from Cin at EMF/2. The first cycle never counts as settled. power averages harvest, efficiency and control power only over a tail of steady cycles in which Cin gives up or takes at most 0.2% of the energy through the terminal, and prints no averaged figure where no tail settles. rin at fast +0.2 V on the bench settings was reproduced by the tight reference settings of `make reference-rin` on commit 5e80e76 (1.0403 against 1.0476 ohm; a 300 MHz step pacer through the whole off phase, gear, reltol 1e-4, a 0.5 ns step limit), but on the present circuit it is not (1.0501 against 1.0185 ohm, a restart 10 mA apart; records, "Reference runs"), and the power points of `make reference` have not been run (signoff/pending, reference_run). Rows not met stand in signoff/pending with their reasons.

A converter run that stops with "Timestep too small" is run again on another set of integration settings, at most three attempts in all, and every attempt is printed. In that CI run 8 of the 54 converter runs needed a further attempt for the corner transient, and every one of them gave its figures (records, "Continuous integration").

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| harvest_typical (+1.0 / -1.0 V EMF) | >= 74.5% | 86.12% / 87.04% | | | met |
| harvest | >= 74.5% | 86.12% / 87.04% | 85.43% / 87.42% | 86.29% / 86.42% | met |
| efficiency | >= 75% | 86.33% / 87.20% | 85.51% / 87.50% | 86.45% / 86.55% | met |
| control_power | <= 0.5 mW | 0.043 / 0.046 mW | | | met |
| turnoff | +-150 mA | -21.0 to +2.3 / +5.3 to +21.8 mA | -11.8 to +1.1 / +6.5 to +69.6 mA | -7.4 to +4.7 / +5.5 to +26.5 mA | met |
| turnoff_mismatch (10 seeds at +1.0 V, 10 at -1.0 V) | +-150 mA | -52.3 to +54.1 mA | | | met |
| startup (from an open-circuit Cin) | <= 10 cycles | 4 / 4 | 4 / 4 | 4 / 4 | met |
| rin (six EMFs, each corner's own rails) | 0.85 to 1.15 ohm | 1.065 to 1.106 | 1.024 to 1.047 | 1.050 to 1.096 | met |
| rin_rails_slow, rin_rails_fast (project, +0.2 / -0.2 V; slow on 1.6 V rails, fast on 1.3 V rails) | 0.85 to 1.15 ohm | | 1.049 / 1.064 | 1.008 / 1.066 | met |
| rin_turnoff (project, +-0.2 V) | +-150 mA | -4.1 to +17.5 mA | -10.4 to +17.3 mA | -7.3 to +17.5 mA | met |
| hv_oxide (project) | <= 3.3 V | 3.21 V | 2.93 V | 3.49 V | pending |
| lv_oxide (project) | <= 1.65 V | 1.62 V | 1.49 V | 1.78 V | pending |
| offset_p (sigma, 30 seeds a corner) | <= 3 mV | 1.86 mV | 1.62 mV | 2.18 mV | met |
| offset_n (sigma, 30 seeds a corner) | <= 3 mV | 4.39 mV | 2.13 mV | 3 seeds without a trip point; 6.95 mV over 27 | pending |
| threshold_p (project, zcd_p's trip point above VP) | 0 to 2 mV | 1.17 mV | | | met |
| false_trips_p, false_trips_n (project) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| tail_oxide_p (project) | <= 1.65 V | 1.23 V | 1.10 V | 1.36 V | met |
| missed_trip_timeout, missed_trip_restart (project, +0.2 V) | +-500 mA, +-50 mA | -295.6 mA, +3.7 mA | | | met |
| crossing_overlap (project, +0.1 / -0.1 V ramp) | 0 ns | 0 / 1 ns | | | pending |
| crossing_polarity (project) | >= 1 | 1 / 1 | | | met |
| supply_ramp_off (project) | <= 0.3 V | 0 V | 0 V | 0.0008 V | met |
| supply_ramp_rails (project) | <= 10 mV | 0 mV | 0 mV | 0.001 mV | met |
| ontime_stability | >= 60 deg | 78.9 | 81.6 | 74.2 | met |
| ontime_startup | <= 10 us | 0.121 | 0.557 | 0.273 | met |
| efficiency_stretch (stretch) | >= 85% | 86.33% / 87.20% | | | met |
| model rows, sequencer bench and flow rows | | | | | not built, pending |

Both planted faults of zcd_p are caught: with the input pair a tenth as wide the trip point moves to -2.9 mV (row threshold_p), and with the StrongARM's nmos latch pair at minimum length the offset sigma at fast rises to 3.37 mV (row offset_p).

The hv and lv oxide rows miss only at fast -1.0 V, in zcd_n (3.49 V in its enable shifter xe3n, 1.78 V in its core, which is still lv between GND and VN; design review, rows M3 and M4). M1 restarts at the valley by a count of half clocks from the trip, set by the half cycle, the discharge just ended and the trim code's process offset, which is chosen between the restarts with 1.3 and 1.6 V rails (design notes, "M1 restarted early on slow silicon with 1.6 V rails"). rin holds 1.024 to 1.106 ohm at every corner and EMF with each corner's own rails (1.3 V at slow, 1.45 V at typical, 1.6 V at fast), and 1.008 to 1.066 ohm at +-0.2 V with slow silicon on 1.6 V rails and fast silicon on 1.3 V rails. The count does not sense the rails, so the restart still moves with them (about 5 ns of M1's turn-on delay and 8 ns of the trip's lead at slow between 1.3 and 1.6 V, from rin at slow +0.2 V run by hand, schematic; records, "Rails against the process corners"). Other pairings of rails and corners were run only by hand, at typical +0.2 V with 1.3 and 1.6 V rails (1.077 and 1.101 ohm; records, "Rails against the process corners"). The restart after the first discharge, whose trip no count predicts, and single later cycles still miss R1's 5 mA target (signoff/pending, restart_valley), and a restart due before the guard's first decision in dead2 is not held by an early trip (signoff/pending, restart_guard).

That CI run took 55 minutes of wall time on this machine's 8 cores and 418 CPU-minutes by GNU time (24,958 s user and 146 s system), against the aims of 30 minutes and 200 CPU-minutes, both missed; a 2-core machine would need about 3.5 hours. The 54 converter runs took 383 of those CPU-minutes (records, "Continuous integration").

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
| vpc | supply | VP | supply of zcd_p's comparator core, joined to vp on the board and kept apart so its current is measured |
| vnc | supply | VN | negative supply of zcd_n, joined to vn on the board and kept apart so its current is measured |
| gnd | supply | 0 | power and signal ground |
| vdd | supply | 1.08 to 1.32 V | control supply |
| rst_n, start | in | VDD | asynchronous reset, and start on a rising edge |
| trim3 to trim0 | in | VDD | trim code, chosen at 27 C and 1.2 V for each process corner: sets the on-time and the process offset of the restart count |

The 100 MHz sequencer clock is generated on the digital side of the co-simulation (rtl/sequencer_cosim.sv), because no analog block sees it and its edges would otherwise cost analog timepoints. The wrapper sends each output one clock ahead and d_cosim delays it by 10.5 ns, so every edge reaches the analog side 0.5 ns after the clock edge that sets it, the delay of the sequencer's own output registers. The d_cosim delay stays above the benches' 10 ns step limit, so the co-simulator never has to cut back a step that the analog solver has taken.

## Building and testing

The project needs these tools, which come with the machine: ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog 13, Tcl 8.6, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs the whole converter at the typical corner, 1.0 V EMF, then prints the harvested power |
| `make test` | builds everything, runs the project's own tests (measurement code, sequencer testbenches) and `signoff run` on each configuration in signoff/ |
| `make -j12 reference` | runs power at tt +1.0 V and slow -1.0 V and rin at fast +0.2 V on the tight reference settings and on every set the benches may use, one run each, and compares them (too long for CI) |
| `make -j4 reference-rin` | the same for rin at fast +0.2 V alone, at the corner's rails and at 1.3 V for the rail rows |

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
