# Power switch and wake-up

hub16x8 keeps only a small always-on part on VDD. The rest of the periphery runs on VDDP, behind a header of sg13_hv_pmos devices that EN turns on. The array needs no supply. The circuit follows the Power switch and wake-up section of the architecture, with the fixes of design-review findings 3, 4, 23 and 24.

## Normal operation

You power the block with VDD and hold EN low while you do not use it. Then the header is off, VDDP falls to a few tenths of a volt, and the tile draws only leakage. Data is not kept while EN is low.

1. Raise EN. Keep WE and RE low.
2. Wait for READY, synchronised to your clock. READY is asynchronous: it rises a time after EN that depends on the supply's ramp, not on a CLK edge.
3. Write and read as the column notes describe. The first write goes to word 1 and the first read reads word 1. Q is 0 until the edge after the first read.
4. Lower EN. READY and every Q fall at once, and the pointers and registers are reset, whatever VDDP still holds.

CLK may run or stop while EN is low; the tile does not see it. WE and RE are clamped low inside the tile until READY is high, so a WE or RE held high through the wake does not move a pointer before READY.

## Ports

| Port | Direction | Function |
|---|---|---|
| EN | input | High powers the periphery and starts the wake sequence; low resets it |
| READY | output | High once the periphery is powered and both pointers hold word 0; low while EN is low |

The other ports are those of the column notes.

## Circuit

The always-on part is one cell, always_on, in a band of its own between the pointer heads and the column head (floorplan notes). Its n-wells and pmos sources are on VDD. Every other periphery cell has its pmos sources and n-well on VDDP. `python3 -m argsizer.domains build/hub16x8/hub16x8.spice` checks this on the tile netlist, and `.ci/run` runs it on every built tile.

| Part | Devices | Function |
|---|---|---|
| EN input | EIN, EIP, EBN, EBP | ENB and its buffer ENO |
| Header | XH, one finger each | VDD to VDDP, gate HG |
| Gate driver | HDP, HDN | HG follows ENB; the pmos turns the header off at once, the weak nmos (L = 1 um) turns it on over nanoseconds, so the inrush stays at a few milliamperes |
| Decoupling | XC | nmos gates on VDDP in the room the band's other pieces leave |
| VDDP sense | SN1, SN2, SP1, SP2 | NR, the NAND of ENO and VDDP; its weak nmos and strong pmos put the threshold at about 60 % of VDD |
| Release | LIN, LIP, DN1, DP1, DN2, DP2 | REL, the inverse of NR, and a copy delayed by two inverters of L = 2 um |
| Reset | RN1, RN2, RP1, RP2 | RST, the NAND of REL and its delayed copy: high at once when EN falls, low only once the delay has passed |
| READY latch | RIN, RIP, TN1 to TN3, TP1 to TP3, XN, XP, YN, YP, YBN, YBP | Set by the NAND of the released reset, PW0 and PR0; cleared while ENO is low |
| Input clamps | GC, GW, GR | CLKI is CLK and ENO; WEI and REI are WE and RE and READY; each a NAND and an inverter |
| Output clamps | QN, QP, QBN, QBP for each bit | Q is QI and ENO, where QI is the Q register's output |

In every gate that takes a VDDP signal (VDDP itself, PW0, PR0 and each QI), an input from ENO, READY or the released reset alone decides the output while EN is low. VDDP can stay at a middle level for milliseconds after EN falls (design review, finding 3), and such a level then opens no current path. tests/test_power.py simulates the cell alone with every VDDP input at half VDD and EN low.

The wake reset RST clears the pointers (flip-flop 0 of each ring to 1, the others to 0), the enable registers, the column head's read register and the Q registers of the column cells, so Q is 0 until the first read (finding 24). The pointer heads buffer RST for their rings as before; the column head buffers it into RSTQ and RSTQB, which run down the column band on two lanes of their own.

## Wake sequence

| Step | Event |
|---|---|
| 1 | EN rises; ENO rises and the weak nmos pulls HG down |
| 2 | The header turns on and VDDP rises |
| 3 | VDDP crosses the sense threshold; NR falls and REL rises |
| 4 | Two inverters later RST falls; the reset is released with flip-flop 0 of both rings at 1 |
| 5 | The READY latch sets; WEI and REI follow WE and RE from then on |

READY is latched, not timed, so READY itself shows that both pointers came up at word 0 (finding 4).

WEI and REI follow READY, which falls four gate delays after EN, two after CLKI. A WE or RE that rises as EN falls therefore shows on WEI or REI for about a nanosecond (wake notes), when no CLKI edge can reach the pointers any more and the reset is rising.

In every nmos stack of the READY latch the device that is on through normal operation sits at VSS. A stack node that only the device above it reaches is never pulled below that device's gate less a threshold: in the latch's first drawing that node drifted in simulation to 9.9 V and stopped the tt pattern run (budget notes).

## Layout

The always-on band is a strip cell like the others, 7.1 um high, between the pointer heads and the column head, 0.62 um from each so that its n-wells keep their distance from the VDDP ones (floorplan notes). Its ends hold the output clamps, reached by each column cell's Q on Metal3 up the column band's outer ends, and the Q ports leave on Metal2 at the band's left and right ends. EN, CLK and WE enter at its left end, with CLK on the track beside the VDD rail and EN between it and WE, and RE and READY leave at its right end. The header's fingers fill the room left between the lanes, in strips of at most 21 fingers each behind its own well tap (latch-up rule LU.a). On hub16x8 no room is left for decoupling, so VDDP's own 4.3 pF of wells, junctions and wiring (sizer notes) takes each edge's first charge.

## Figures

Every figure below comes from the `signoff run signoff/hub16x8.toml` of this landing, on the extracted tile, unless it names another run.

| Figure | tt | ss | ff | Row or aim |
|---|---|---|---|---|
| EN to READY, wake.ready_ns, later of two wakes, ns | 17.27 | 24.96 | 11.33 | 100 or less, aim 30 |
| Peak VDD current of the cold wake, wake.inrush_ma, mA | 2.58 | 1.38 | 4.03 | a few milliamperes |
| VDDP below VDD in the write bench, write.vddp_droop_mv, mV | 76.96 | 73.42 | 79.69 | study |
| Leakage with EN low at 85 C, leakage.off_ua, uA | | | 0.0072 | 1 or less, aim 0.01 |

| Part | hub16x8 | hub8x8 |
|---|---|---|
| Header, fingers x width x length, um | 52 x 5.85 x 0.40 (304.2 um) | 53 x 5.85 x 0.40 (310.1 um) |
| Header the sizer wants, um | 335.2 | 332.5 |
| Gate driver gate_drive_n, um | 0.30 / 2.5 | 0.30 / 1.6 |
| Decoupling fingers | 0 | 0 |
| Extracted devices | 2,056 | 1,433 |
| Area, um2 | 19,538 | 15,105 |

The header is sized by `argsizer size` for the worst edge's current at ss, taken from a sizer bench run on the extracted tile, so that VDDP stays within 1.5 % of VDD through the precharge tail (design review, finding 23). The band holds 52 of the 58 fingers that this asks, so the sizer predicts 1.66 % there, and the precharge ratio of the sizer rows is 0.82 at ss with the header in the path. Its predictions of the wake and of a write cycle's drop are held against the wake and write benches in the sizer notes.

The leakage is 7.2 nA, most of it the header's off current (leakage notes). The two wakes, the read-back and the Q checks of the wake bench, and the pointer_reset_missing fault, which it catches, are in the wake notes.
