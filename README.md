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

Every figure below comes from the schematic (transistors, no layout), from the CI run of commit a82b035 (.ci/run on a clean clone with an empty HOME, `signoff run signoff/lubeboost.toml`). power starts at the start edge with Cin at the open-circuit EMF and runs twelve switching cycles; rin runs five cycles and each mismatch seed four, both from Cin at EMF/2. The first cycle never counts as settled. power averages harvest, efficiency and control power only over a tail of steady cycles in which Cin gives up or takes at most 0.2% of the energy through the terminal, and prints no averaged figure where no tail settles. None of the whole-converter figures is yet held against the tight reference run of `make reference` (gear, reltol 1e-4, a step limit of 0.5 ns), which has not been run (signoff/pending, reference_run). Rows not met stand in signoff/pending with their reasons.

A converter run that stops with "Timestep too small" is run again on another set of integration settings, at most three attempts in all, and every attempt is printed. In that CI run 9 of the 50 converter runs needed a further attempt for the corner transient, and every one of them gave its figures (records, "Continuous integration").

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| harvest_typical (+1.0 / -1.0 V EMF) | >= 74.5% | 86.15% / 86.92% | | | met |
| harvest | >= 74.5% | 86.15% / 86.92% | 85.53% / 87.57% | no figure / 86.38% | pending |
| efficiency | >= 75% | 86.32% / 87.10% | 85.61% / 87.65% | no figure / 86.57% | pending |
| control_power | <= 0.5 mW | 0.044 / 0.046 mW | | | met |
| turnoff | +-150 mA | -16.4 to +3.2 / +5.5 to +17.1 mA | -9.2 to +0.9 / +5.8 to +65.6 mA | -6.7 to +5.0 / +5.6 to +26.2 mA | met |
| turnoff_mismatch (10 seeds at +1.0 V, 10 at -1.0 V) | +-150 mA | -53.7 to +55.8 mA | | | met |
| startup (from an open-circuit Cin) | <= 10 cycles | 4 / 4 | 4 / 4 | 4 / 4 | met |
| rin (six EMFs) | 0.85 to 1.15 ohm | 1.071 to 1.093 | 0.989 to 1.036 | 1.072 to 1.234 | pending |
| rin_turnoff (project, +-0.2 V) | +-150 mA | -5.4 to +14.0 mA | -10.7 to +13.8 mA | -4.9 to +16.5 mA | met |
| hv_oxide (project) | <= 3.3 V | 3.21 V | 2.93 V | 3.51 V | pending |
| lv_oxide (project) | <= 1.65 V | 1.69 V | 1.61 V | 2.15 V | pending |
| offset_p (sigma, 30 seeds a corner) | <= 3 mV | 1.86 mV | 1.62 mV | 2.18 mV | met |
| offset_n (sigma, 30 seeds a corner) | <= 3 mV | 4.39 mV | 2.13 mV | 3 seeds without a trip point; 6.95 mV over 27 | pending |
| threshold_p (project, zcd_p's trip point above VP) | 0 to 2 mV | 1.17 mV | | | met |
| false_trips_p, false_trips_n (project) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| tail_oxide_p (project) | <= 1.65 V | 1.23 V | 1.10 V | 1.36 V | met |
| missed_trip_timeout, missed_trip_restart (project, +0.2 V) | +-500 mA, +-50 mA | -295.9 mA, +0.4 mA | | | met |
| crossing_overlap (project, +0.1 / -0.1 V ramp) | 0 ns | 0 / 1 ns | | | pending |
| crossing_polarity (project) | >= 1 | 1 / 1 | | | met |
| supply_ramp_off (project) | <= 0.3 V | 0 V | 0.023 V | 0.0006 V | met |
| supply_ramp_rails (project) | <= 10 mV | 0 mV | 0 mV | 0 mV | met |
| ontime_stability | >= 60 deg | 78.9 | 81.6 | 74.2 | met |
| ontime_startup | <= 10 us | 0.121 | 0.557 | 0.273 | met |
| efficiency_stretch (stretch) | >= 85% | 86.32% / 87.10% | | | met |
| model rows, sequencer bench and flow rows | | | | | not built, pending |

Both planted faults of zcd_p are caught: with the input pair a tenth as wide the trip point moves to -2.9 mV (row threshold_p), and with the StrongARM's nmos latch pair at minimum length the offset sigma at fast rises to 3.37 mV (row offset_p).

The hv oxide row misses at the fast corner in zcd_n. The lv oxide row misses at tt and fast: at fast and at tt +1.0 V (1.655 V) in zcd_n, whose core is still lv between GND and VN (design review, rows M3 and M4), and at tt -1.0 V (1.686 V) in zcd_p's latch nmos, whose floating dp is pumped 0.3 V above vpc when the dead2 guard clocks zcd_p in a negative half cycle (design notes, "zcd_p's dp pumped above vpc"). The same node reaches 1.610 V at slow -1.0 V. rin at fast +0.2 V reads 1.234 ohm, because M1 restarts up to 23.7 mA before the valley there. At typical +1.0 V M1 restarts at +28.5 and +21.1 mA after the first two cycles and at -2.7 to +7.0 mA after the later ones, against R1's 5 mA target. Power at fast +1.0 V gives no averaged figure, because its restarts of -10.4 to +15.3 mA keep Cin from settling within twelve cycles (design notes, "Cin did not settle within twelve cycles").

That CI run took 60 minutes of wall time on this machine's 8 cores and 443 CPU-minutes by GNU time (26,431 s user and 146 s system), against the aims of 30 minutes and 200 CPU-minutes, both missed; a 2-core machine would need about 3.7 hours. The 50 converter runs took 398 of those CPU-minutes, 33 to 2,257 CPU-s each (records, "Continuous integration").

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
| trim3 to trim0 | in | VDD | on-time trim code |

The 100 MHz sequencer clock is generated on the digital side of the co-simulation (rtl/sequencer_cosim.sv), because no analog block sees it and its edges would otherwise cost analog timepoints. The wrapper sends each output one clock ahead and d_cosim delays it by 10.5 ns, so every edge reaches the analog side 0.5 ns after the clock edge that sets it, the delay of the sequencer's own output registers. The d_cosim delay stays above the benches' 10 ns step limit, so the co-simulator never has to cut back a step that the analog solver has taken.

## Building and testing

The project needs these tools, which come with the machine: ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog 13, Tcl 8.6, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs the whole converter at the typical corner, 1.0 V EMF, then prints the harvested power |
| `make test` | builds everything, runs the project's own tests (measurement code, sequencer testbenches) and `signoff run` on each configuration in signoff/ |
| `make -j8 reference` | runs power at tt +1.0 V and slow -1.0 V on the tight reference settings and on every set the benches may use, one run each, and compares them (too long for CI) |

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
