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
