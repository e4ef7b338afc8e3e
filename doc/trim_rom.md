# Trim ROM

The trim ROM holds the one-point trim coefficients of the sensor in 16 words of 4 bits. This note describes the design planned in "cavlet architecture", section "Trim ROM". The array is not built yet. The encoding of its words and the generator of its contents file are, and the ROM datasheet below describes them. The cases behind the rules at the end wait on the pending list.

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

The contents live in one text file, cavlet/rom/contents.txt. Both the layout generator and the array's SPICE netlist are built from it, so a via flipped in the layout fails LVS as well as reading a wrong bit. The pattern bench reads all 16 words in sequence, and its post script compares the sampled outputs with the contents file and prints the number of wrong bits.

The coefficients come from the Monte Carlo trim study of the sensor phase. The ROM stores the population's mean slope and mean offset of the curvature-corrected fit and the regression gradient of slope against offset, each quantised to 16 bits, plus a check word. The last rule below explains why the gradient is stored rather than the correlation. scripts/write_trim_words.py writes the contents file from the coefficients that the study stores in benches/trim_coefficients.toml. The file holds one line per address, with the address in decimal and the four data bits in binary, and section "ROM datasheet" below gives the format in full.

## ROM datasheet

The ROM's 16 addresses hold four 16-bit words, four addresses to a word. In this section a word means one of these 16-bit words, and a 4-bit location is named by its address.

| word | addresses | holds | unit | LSB | format | range |
|---|---|---|---|---|---|---|
| 0 | 0 to 3 | mean slope of the sensor phase | deg/K | 1 µdeg/K | two's complement | −32.768 to +32.767 mdeg/K |
| 1 | 4 to 7 | mean offset, the phase at 27 C | deg | 1 mdeg | two's complement | −32.768 to +32.767 deg |
| 2 | 8 to 11 | regression gradient of slope against offset | (deg/K) per deg, which is per K | 1e-8 per K | two's complement | −3.2768e-4 to +3.2767e-4 per K |
| 3 | 12 to 15 | check word | | | CRC-16/CCITT-FALSE of words 0 to 2 | |

Each coefficient is rounded to the nearest LSB, and a coefficient outside its range is refused rather than clipped. Within a word the low nibble comes first.

| address | holds |
|---|---|
| 4k | bits 3:0 of word k |
| 4k + 1 | bits 7:4 of word k |
| 4k + 2 | bits 11:8 of word k |
| 4k + 3 | bits 15:12 of word k |

The data bits D3 to D0 at an address are the word's bits in the same order, so D3 at address 4k + 3 is the sign bit of word k. For example, a mean slope of −6.4 mdeg/K is −6400 LSB, which is 0xE700, and addresses 0 to 3 hold 0000, 0000, 0111 and 1110.

### Check word

Word 3 is the CRC-16/CCITT-FALSE of the six bytes of words 0, 1 and 2 in that order, each word's high byte first. It uses the polynomial 0x1021 and the initial value 0xFFFF, with no reflection and no final XOR, and it gives 0x29B1 for the ASCII bytes of 123456789. A CRC depends on where each bit sits, so two swapped words change it. It also catches every burst of errors up to 16 bits long, which means a single missing or extra via and any two swapped nibbles of one word are always caught.

### Reading a temperature

A reading needs the die's own phase at 27 C, phase_27, which is measured once at test and held outside this ROM. Vias are fixed at mask level, so the ROM can only hold what every die shares. The reader first predicts the die's slope from words 0 to 2 as slope + gradient × (phase_27 − offset). It then reads a phase back as the temperature where phase_27 + slope·x + curvature·x² reaches it, with x = T − 27 C, taking the root that passes through 27 C. The curvature is the fixed value from the typical-corner sweep in benches/sweep_curvature.toml and is not stored in the ROM. cavlet.trim.predicted_slope and cavlet.trim.read_back do these two steps. For example, a die whose phase at 27 C lies 1 deg above the mean offset gets the mean slope plus the gradient times 1 deg.

### Choice of LSBs

The slope LSB sets the resolution. Half an LSB of slope, carried over the 67 K from 27 C down to −40 C, moves the phase by about 34 µdeg, which is about 0.005 K against the sensor's slope of about 6.6 mdeg/K. The curvature makes the phase flatter toward −40 C, so the reading there moves somewhat more. Half an LSB of offset or gradient moves the reading far less, because the offset enters only through the gradient and the gradient only through the die's distance from the mean offset. The generator refuses words whose decoded coefficients read back more than 0.01 K away from the exact ones, for dies from 3σ below to 3σ above the mean offset and for every whole degree from −40 to 85 C.

### Contents file

The contents file is text. Lines that start with # are comments, and the first line is always a comment that names the generator and the run the coefficients came from. When the study marks its coefficients as provisional because no drive lag table was stored, that first line says so. Blank lines are not allowed. The 16 data lines follow in address order, each an address in decimal, one space and the data bits D3 D2 D1 D0 in binary, most significant first. For example, `5 1010` says that bits 7:4 of word 1 are 1010.

The decoder in cavlet/trim_words.py refuses a missing file, a blank line, a line it cannot parse, data that are not four binary digits, an address out of order, any count of data lines other than 16, and a check word that does not match. Its message names the file and the line.

The setup and hold times of the address latches to the rising clock edge, which the first rule below asks for, belong in this section as well. They wait on the drawn array.

## Rules the design must keep

Each rule below closes a case in which the plan as written reads or trims wrongly.

### Address held through the read

A[3:0] pass through latches that are transparent only while the clock is low, and the ROM datasheet states their setup and hold times to the rising edge. The bit lines are precharged only while the clock is low, so once a word line has discharged a bit line during the high phase, nothing can restore it. If the address moved just after the rising edge, say from word 0 with a via to word 2 without one on the same bit line, the latch would store a 0 where a 1 is stored. The pattern bench therefore changes the address just after the rising edge, because a bench that changes it only while the clock is low cannot see this.

### Keeper at the sense inverter

Each sense-inverter input has a weak PMOS keeper to VDD, gated by that inverter's output. If the clock stops high, precharge stays off, and a selected bit line without a via floats. Leakage of the unselected via cells then pulls it down within milliseconds, the inverter sits at mid-rail drawing microamps, and the transparent output latch can flip. The keeper holds a high line high, and it is weak enough that one bitcell with a via still pulls the line through the trip point, after which the inverter output turns the keeper off. The leak bench prints leak.idd_na twice, once with the clock stopped low and once with it stopped high, each after the bit lines have settled.

### Regression gradient in place of the correlation

The ROM stores the regression gradient of slope against offset, r·σ_slope/σ_offset, in place of the correlation r. A die's offset comes from the one-point trim, and its expected slope correction is that offset times the gradient. The correlation alone cannot give it. For example, with r = 0.8 and σ_offset = 1 degree, a σ_slope of 0.05 mdeg/K gives a gradient of 0.04 mdeg/K per degree and a σ_slope of 0.20 mdeg/K gives 0.16. A die 1 degree off then needs four times more correction in the second case, yet storing r would write the same contents for both. The ROM datasheet gives the gradient's unit, scale, sign format and the order of its 4-bit words, and a test decodes the contents file by that format.
