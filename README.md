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

Every figure below comes from the schematic (transistors, no layout), from the CI run of commit 14bfc5e (.ci/run on a clean clone, `signoff run signoff/lubeboost.toml`), unless marked. Rows not met stand in signoff/pending with their reasons.

The whole-converter transient still stops with "Timestep too small" in the middle of many clocked discharges (design notes, "Stops in clocked discharges"). A stopped run gives no figure, so every converter row is open, and the figures below are those of the runs that ran through. Where a run ran through, the converter did its job: at typical, +1.0 V, mismatch seed 3 harvested 85.5% and turned its rectifiers off at -15.3 to -14.1 mA; at fast, +1.0 V, the nominal circuit harvested 89.7%, though two of its rectifier turn-offs came at 1265 and 100 mA. A run that passes the bench's 30-minute limit is stopped and gives no figure either ("timed out").

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| harvest_typical (+1.0 / -1.0 V EMF) | >= 74.5% | stopped / stopped | | | pending |
| harvest | >= 74.5% | stopped / stopped | stopped / stopped | 89.7% / timed out | pending |
| rin (six EMFs) | 0.85 to 1.15 ohm | 0.940 to 1.057 (3 of 6 ran through) | 0.920, 1.043 (2 of 6) | 0.970 to 1.047 (4 of 6) | pending |
| turnoff | +-150 mA | stopped | stopped | -2.6 to +1265 mA (two above 90 mA, the rest within +-7 mA) / timed out | pending |
| efficiency | >= 75% | stopped | stopped | 86.3% / timed out | pending |
| turnoff_mismatch (10 seeds at +1.0 V, 10 at -1.0 V) | +-150 mA | +1.0 V: seed 3 -15.3 to -14.1 mA, 9 seeds stopped; -1.0 V: 8 seeds -25.8 to +43.9 mA except one turn-off at -768 mA (seed 4), 2 seeds stopped | | | pending |
| control_power | <= 0.5 mW | stopped | | | pending |
| startup | <= 10 cycles | stopped | stopped | 4 / timed out | pending |
| hv_oxide (project) | <= 3.3 V | 3.25 V (rin) | 2.97 V (rin) | 3.52 V (power, rin) | pending |
| offset_p (sigma, 30 seeds) | <= 3 mV | 2.60 mV | | | met |
| offset_n (sigma, 30 seeds) | <= 3 mV | 3.16 mV | | | pending |
| ontime_stability | >= 60 deg | 78.9 | 81.6 | 74.2 | met |
| ontime_startup | <= 10 us | 0.121 | 0.557 | 0.273 | met |
| crossing_overlap (project, +0.1 / -0.1 V ramp) | 0 ns | 0 / 0 ns | | | met |
| crossing_polarity (project) | >= 1 | 1 / 2 | | | met |
| supply_ramp_off (project) | <= 0.3 V | 0 V | 0.023 V | 0.0006 V | met |
| supply_ramp_rails (project) | <= 10 mV | 0 mV | 0 mV | 0 mV | met |
| model rows, sequencer bench and flow rows | | | | | not built, pending |

The planted fault zcd_p_short_latch (the StrongARM's nmos latch pair at minimum length) is caught: offset_p rises to 3.86 mV. The planted fault zcd_p_narrow_pair is a listed miss: with the pair a tenth as wide, 4 of 30 samples never trip, so offset_p gives no value rather than a failing one. That CI run ended in SIGNOFF OPEN after 97 minutes of wall time and 710 CPU-minutes on this machine's 8 cores.

The hv oxide row misses at the fast corner (3.52 V); the lv devices see up to 1.85 V at typical (rin, +0.2 V, run of e08eb4a), above their 1.65 V rating, and have no row yet.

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
