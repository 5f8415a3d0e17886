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

Every figure below comes from the schematic (transistors, no layout). Unless marked, it is from the CI run of `signoff run signoff/lubeboost.toml` on commit 2dd640e (.ci/run on a clean clone). The offset_p figure is from `signoff sim signoff/lubeboost.toml zcdp --samples 30` on the final commit, whose zcdp bench adds a 1e12 ohm node shunt. Rows not met stand in signoff/pending with their reasons.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| harvest_typical (+1.0 / -1.0 V EMF) | >= 74.5% | 83.7 / 81.2% | | | met |
| harvest | >= 74.5% | 83.7 / 81.2% | 83.2 / 66.9% | 65.7 / 84.4% | pending |
| rin (six EMFs) | 0.85 to 1.15 ohm | 1.051 to 1.118 | 1.052 to 1.111 | 0.971 to 1.126 | met |
| efficiency | >= 75% | 83.9 / 81.4% | 83.3 / 67.1% | 66.2 / 84.5% | pending |
| turnoff | +-150 mA | -9.0 to -6.4 / -399 mA | -7.2 to -0.8 / -923 mA | -10.3 / 7.1 to 9.7 mA | pending |
| turnoff_mismatch (10 seeds each) | +-150 mA | -38 to +864 / -4.5 to +51 mA | | | pending |
| control_power | <= 0.5 mW | 0.053 / 0.062 mW | | | met |
| startup | <= 10 cycles | 1 / 3 | 1 / 6 | 4 / 1 | met |
| offset_p (sigma, 30 seeds) | <= 3 mV | 2.61 mV | | | met |
| offset_n (sigma, 30 seeds) | <= 3 mV | 2.24 mV | | | met |
| ontime_stability | >= 60 deg | 80.5 | 82.8 | 75.9 | met |
| ontime_startup | <= 10 us | 0.013 | 0.589 | 0.27 | met |
| hv_oxide (project) | <= 3.3 V | 3.18 / 3.27 V | 2.99 / 3.03 V | 3.55 / 3.57 V | pending |
| crossing_overlap (project, +0.1 / -0.1 V ramp) | 0 ns | 0 / 1 ns | | | pending |
| crossing_polarity (project) | >= 1 | 1 / 2 | | | met |
| supply_ramp_off (project) | <= 0.3 V | 0 V | 0 V | 0.0007 V | met |
| supply_ramp_rails (project) | <= 10 mV | 0 mV | 0 mV | 0 mV | met |
| efficiency_stretch | >= 85% (stretch) | 83.9 / 81.4% | | | not met, gates nothing |
| model rows, sequencer bench and flow rows | | | | | not built, pending |

The misses at the slow and fast corners, and the large turn-off currents, come from early detector trips: now and then a detector opens its rectifier at 0.4 to 0.9 A, the cycle is lost and the next one restarts off the valley. Whether the trip is the circuit's or the simulator's is not settled. A tighter truncation tolerance removed it in a short run at typical (see the design notes), and that is the first thing to settle next. The hv oxide rows miss at the fast corner because the VN..VP inverters see 3.2 V of supply there and overshoot past 3.3 V.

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

The 100 MHz sequencer clock is generated on the digital side of the co-simulation (rtl/sequencer_cosim.sv), because no analog block sees it and its edges would otherwise cost analog timepoints.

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
