# Design failures

Each entry is a failure met while designing, with its cause and the fix taken. Figures are from
schematic runs (`signoff sim`) unless an entry says otherwise.

## End-of-line comments broke the netlists

- Failed: device lines with a trailing `* reason` gave "unknown parameter (*)" and, inside
  signoff, "no .subckt writable".
- Cause: ngspice takes `*` as a comment only at the start of a line.
- Fix: every end-of-line reason is written after `$ `, ngspice's inline comment.

## Replica stack was barely weaker than a data stack

- Failed: doubling the length of the replica's compare devices gave 87 % (typical) to 99 %
  (slow) of a data stack's current, not half; halving the width alone gave 79 %.
- Cause: short-channel behaviour of sg13_lv near 0.13 um, and a narrow-width effect.
- Fix: half width and twice length (0.15/0.26 um), which gives 46 to 57 % over the corners
  with the gate area of a data device.

## Sense amplifier remembered its last decision

- Failed: 18.9 mV of input offset with no mismatch at all.
- Cause: the StrongARM outputs drove the top devices of the NAND latch stacks, so the load on
  each output depended on the state stored in the latch.
- Fix: the StrongARM outputs drive the bottom devices and the feedback goes on top; the
  offset without mismatch is now 0.25 mV.

## Kickback of the sense amplifier is not cancelled yet

- Failed: half-size dummies on STROBE let ML fall about 100 mV; full-size dummies on STROBE
  (kept) give 26 mV of net ML fall but a 129 mV upward spike first, and VREF rises 13.6 mV,
  over its 10 mV budget. Dummies fired from the internal nodes fired too late (141 mV down).
- Cause: the dummies release their charge on the strobe edge, before the input devices draw
  theirs; the kick is mostly common mode while ML and VREF carry very different capacitance,
  so cross-coupled dummies cancel little of it.
- Fix: open. The next step is PMOS input isolation gated by STROBE with the tail fired from a
  delayed strobe.

## Search-line energy is twice its budget

- Failed: one sldrv takes 67 fJ a search at typical against 29 fJ a bit in the power budget.
- Cause: the budget counted only the line load (about 22 fF); the NAND3, the driver's own
  capacitance and the latches double it, about 1.07 pJ for 16 bits (0.21 mW at 200 MHz).
- Fix: none yet; the array bench's power figure shows whether the 1 mW limit still holds.
