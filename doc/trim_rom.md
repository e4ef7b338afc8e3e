# Trim ROM

The trim ROM holds the one-point trim coefficients of the sensor in 16 words of 4 bits. This note describes the design planned in "cavlet architecture", section "Trim ROM". None of it is built yet, and the cases behind the rules at the end wait on the pending list.

## Array

The 64 bits sit in an 8 × 8 array. Every position holds one sg13_hv_nmos with its gate on the word line and its source on VSS. A Via1 from the drain up to the Metal2 bit line stores a 0, and a position without that via stores a 1. Because every position has its transistor, the array stays regular and only the vias change from one set of contents to the next. The whole array is drawn under the ordinary design rules.

The address is split between rows and columns.

| address bits | selects | through |
|---|---|---|
| A[3:1] | one of the 8 word lines | a 3-to-8 decoder |
| A[0] | one of the 2 bit lines of each output bit | a 2:1 column mux |

For example, words 0 and 2 share their bit lines but sit on different word lines, while words 0 and 1 share a word line and differ in the column the mux picks.

## Read cycle

A read takes one cycle of the 1 MHz clock. While the clock is low, PMOS devices precharge every bit line to VDD and all word lines are low. When the clock rises, precharge turns off and the addressed word line rises. A bit line with a via on that row discharges, and one without a via stays high. The mux passes the selected bit line to a sense inverter with a high trip point, so a line that starts to fall is read as a 0 early. A latch captures the output at the falling edge. The devices are sized for microwatt reads and low standby leakage.

## Contents

The contents live in one text file. Both the layout generator and the array's SPICE netlist are built from it, so a via flipped in the layout fails LVS as well as reading a wrong bit. The pattern bench reads all 16 words in sequence, and its post script compares the sampled outputs with the contents file and prints the number of wrong bits.

The coefficients come from the bridge characterisation. The plan stores the slope and offset of the first-order fit and their correlation over the Monte Carlo samples, each quantised to 16 bits, plus a check word. The last rule below puts the regression gradient in place of the correlation.

## Rules the design must keep

Each rule below closes a case in which the plan as written reads or trims wrongly.

### Address held through the read

A[3:0] pass through latches that are transparent only while the clock is low, and the ROM datasheet states their setup and hold times to the rising edge. The bit lines are precharged only while the clock is low, so once a word line has discharged a bit line during the high phase, nothing can restore it. If the address moved just after the rising edge, say from word 0 with a via to word 2 without one on the same bit line, the latch would store a 0 where a 1 is stored. The pattern bench therefore changes the address just after the rising edge, because a bench that changes it only while the clock is low cannot see this.

### Keeper at the sense inverter

Each sense-inverter input has a weak PMOS keeper to VDD, gated by that inverter's output. If the clock stops high, precharge stays off, and a selected bit line without a via floats. Leakage of the unselected via cells then pulls it down within milliseconds, the inverter sits at mid-rail drawing microamps, and the transparent output latch can flip. The keeper holds a high line high, and it is weak enough that one bitcell with a via still pulls the line through the trip point, after which the inverter output turns the keeper off. The leak bench prints leak.idd_na twice, once with the clock stopped low and once with it stopped high, each after the bit lines have settled.

### Regression gradient in place of the correlation

The ROM stores the regression gradient of slope against offset, r·σ_slope/σ_offset, in place of the correlation r. A die's offset comes from the one-point trim, and its expected slope correction is that offset times the gradient. The correlation alone cannot give it. For example, with r = 0.8 and σ_offset = 1 degree, a σ_slope of 0.05 mdeg/K gives a gradient of 0.04 mdeg/K per degree and a σ_slope of 0.20 mdeg/K gives 0.16. A die 1 degree off then needs four times more correction in the second case, yet storing r would write the same contents for both. The ROM datasheet gives the gradient's unit, scale, sign format and the order of its 4-bit words, and a test decodes the contents file by that format.
