# Trim ROM

The trim ROM holds the one-point trim coefficients of the sensor in 16 words of 4 bits. This note describes the design planned in "cavlet architecture", section "Trim ROM", as it is drawn in the cell trim_rom. signoff/trim_rom.toml signs it off in DRC, LVS and extraction, reads all 16 words with the read bench and measures the standby current with the leak bench, both on the extracted netlist.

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

## Cells

Each cell has its own module in cavlet/rom/, an xschem schematic and symbol of the same name in xschem/, and a builder that takes its sizes as keyword parameters and returns its pins.

| cell | module | devices | what it does |
|---|---|---|---|
| rom_bitcell | bitcell.py | 1 | one nmos, gate on the word line, source on VSS, drain left on Metal1 |
| rom_array | array.py | 64 | 8 × 8 bitcells, Metal2 bit lines and a Via1 for every 0 |
| rom_precharge | precharge.py | 8 | one pmos per bit line, on while CK is low |
| rom_column_mux | column_mux.py | 16 | a transmission gate from each bit line to the sense node of its output bit |
| rom_sense | sense.py | 12 | four sense inverters, each with its keeper |
| rom_latch | latch.py | 8 | a latch that is transparent while G is high, placed four times for the address and four times for the outputs |
| rom_decoder | decoder.py | 80 | a NAND4 of CK and three address bits and a word-line driver for each word line |
| rom_clock | clock.py | 4 | two inverters, CKB the inverted clock and CK the buffered one |
| trim_rom | trim_rom.py | 248 in all | the top cell |

The address latches take G = CKB and GB = CK, so they pass the address while the clock is low and hold it while it is high. The output latches take G = CK and GB = CKB, so they follow the sense inverters while the clock is high and hold what they had at the falling edge. Q[j] is the output latch's QB, because the sense inverter gives the complement of the stored bit.

The array has no schematic of its own. scripts/write_rom_array.py writes its netlist into build/netlist/rom_array.spice from the contents file, and the symbol xschem/rom_array.sym includes that file, which scripts/netlist.sh then pastes into the netlist of trim_rom. A bitcell that stores a 1 has its drain on a net of its own, OPEN_row_column, as the drawn cell has.

## Floorplan

All logic cells are drawn by cavlet/logic_row.py as one row of devices under a routing channel. Each device stands on its group's supply rail, which is a tap strip with Metal1 on it, p+ under the nmos and n+ inside the NWell under the pmos. Every terminal that is not a supply rises on a Metal2 stub into the channel, where each net runs on a Metal3 track of its own. The array is drawn apart, with its bit lines and word-line columns rising to its top edge.

In trim_rom the cells stand in two rows about one channel. The lower row faces up and brings its pins into the channel on Metal2. The upper row is drawn upside down and brings its pins down on Metal4, so the two rows never share a metal in the channel. The array stands in the upper row beside the decoder, and the precharge and the column mux stand under it in the lower row. A closed p+ tap ring on Metal1 encloses everything and is VSS. Every nmos rail and the array's VSS strap run straight to it. The latches and the clock buffer stand at the right-hand end of the rows, so the signal pins leave the channel at the right edge and VDD leaves it at the left edge.

| figure | value | from |
|---|---|---|
| size | 215.16 µm × 40.23 µm | the layout build |
| area | 8834 µm² | trim_rom.area_um2 of `signoff run signoff/trim_rom.toml` |
| devices | 248, of which 64 are bitcells | LVS of the same run |
| vias that store a 0 | 28 of 64 | the layout build, for the committed contents |

The plan expected about 100 devices. The bitcells, precharge, mux and sense inverters come to 100, and the eight static latches and the decoder, with a NAND4 and a driver for each word line, add 148.

## Sizing

Every device is an sg13_hv device at the kit's minimum length, except the keeper, and most are at the minimum width of 0.3 µm. A 1 MHz read leaves hundreds of nanoseconds for each step, so speed asks for nothing larger, and small devices keep the switched capacitance and the leakage down.

| device | W / L (µm) | reason |
|---|---|---|
| bitcell nmos | 0.3 / 0.45 | one cell sinks 108 µA at ss at the trip point, which discharges a bit line in nanoseconds, and a minimum drain adds the least capacitance to the line |
| precharge pmos | 0.3 / 0.4 | restores a bit line in a few nanoseconds of the 500 ns low phase |
| mux nmos and pmos | 0.3 / 0.45, 0.3 / 0.4 | a full transmission gate, so the sense node follows the bit line to both rails |
| sense pmos | 2.0 / 0.4 | wide against the minimum nmos, for a trip point above mid-rail |
| sense nmos | 0.3 / 0.45 | minimum |
| keeper pmos | 0.3 / 4.0 | long, so that it holds a floating line with microamps and one cell still overcomes it |
| latch pass devices | 0.3 / 0.45, 0.3 / 0.4 | minimum |
| latch inverters | 0.3 / 0.45, 0.6 / 0.4 | the pmos twice as wide, for edges of about equal speed |
| decoder stack nmos | 0.6 / 0.45 | four in series, so twice the minimum width |
| decoder NAND pmos | 0.3 / 0.4 | four in parallel |
| word-line driver | 0.3 / 0.45, 0.6 / 0.4 | eight minimum gates and up to 85 fF of wire |
| clock inverters | 0.6 / 0.45 and 1.2 / 0.4, then 1.0 / 0.45 and 2.0 / 0.4 | CK reaches 40 gates and about 140 fF of wire across the whole ROM |

### Keeper against one bitcell

The keeper is strongest against the cell at sf, with slow nmos and fast pmos at 3.0 V and −40 C. The bench benches/keeper.sp holds the line with the keeper fully on and one cell pulling it down, and finds the trip point of the sense inverter. The figures are from `signoff sim signoff/trim_rom.toml keeper` (signoff 1.6c, 20 December 2026).

| corner | trip point (V) | cell at the trip point (µA) | keeper at the trip point (µA) | ratio | line with the keeper on (mV) |
|---|---|---|---|---|---|
| tt | 1.876 | 161.7 | 7.15 | 22.6 | 36 |
| ss | 1.701 | 107.8 | 4.47 | 24.1 | 30 |
| ff | 2.115 | 193.4 | 7.41 | 26.1 | 41 |
| sf | 1.702 | 144.0 | 7.72 | 18.7 | 33 |
| fs | 1.594 | 166.7 | 7.26 | 22.9 | 29 |

At sf the cell is 18.7 times stronger than the keeper at the trip point, and with the keeper fully on the line still settles at 33 mV, 1.67 V below the trip point. Once the sense output rises the keeper turns off. By hand, a keeper ten times longer than a minimum pmos carries about a tenth of its current. The same run gives the minimum pmos 70.4 µA at the trip point at sf, so about 7 µA, against the keeper's 7.7 µA.

### Bit-line capacitance

A bit line runs 17 µm on Metal2 over its column of the array, drops through Via2 and Via3 to the channel and runs about 50 µm on a Metal3 track to the precharge and the mux, where Metal2 stubs take it down to the three drains. From the drawn area and perimeter of bit line 0 and the kit's area and fringe capacitance to substrate in Magic's extraction rules, the wire has 7.5 fF to substrate, counted as if nothing shielded it. Its Metal3 track has a neighbouring track 0.22 µm away on each side over most of its length, and a parallel-plate estimate with the fringe doubled gives about 0.16 fF/µm to each, or about 16 fF. The wire then comes to about 23 fF by hand. The drains add their junctions, which the device models carry and the extraction leaves out.

The extraction (`signoff extract signoff/trim_rom.toml trim_rom`, 20 December 2026) gives bit line 0 30.5 fF, of which 4.1 fF is to VSS and 26.4 fF is coupling, 7.0 and 6.8 fF of it to the two word-line tracks beside it in the channel. The eight bit lines have 22.1 to 34.4 fF. The hand count is low by about a quarter, as it leaves out the crossings with the stubs of other nets.

### Discharge at ss

The sizing bench benches/sizing.sp reads address 11 twice at 1 MHz. That address holds 0000, so every output reads a 0, and its word line holds seven of the eight vias of its row. The bench measures from the second rising clock edge to word line 5, to the sense node of Q[0] and to Q[0], each through VDD/2, and the fall of bit line 1, which carries D0 of address 11, from 90 % to 50 % of VDD. The figures are from `signoff sim signoff/trim_rom.toml sizing` (signoff 1.6c, 20 December 2026).

| corner | clock to word line (ns) | clock to sense node (ns) | clock to Q[0] (ns) | bit line 90 % to 50 % (ns) |
|---|---|---|---|---|
| tt | 2.72 | 3.94 | 5.02 | 0.66 |
| ss | 3.85 | 5.70 | 7.25 | 0.93 |
| ff | 2.46 | 3.53 | 4.46 | 0.61 |
| sf | 2.56 | 3.80 | 4.86 | 0.62 |
| fs | 2.67 | 3.77 | 4.82 | 0.62 |

By hand at ss, one cell sinks 108 µA at the trip point, and the bit line and the sense node behind the mux have 62 fF together in the extraction. Through the 1.2 V from 90 % to 50 % of VDD, C·ΔV/I gives 0.69 ns against the 0.93 ns of the waveform, where the cell's word line is still rising as the fall begins. The read ends within 8 ns of the rising edge, far inside the 500 ns high phase.

### Energy of one word, first estimate

The same bench integrates the supply current over one whole cycle of the second read of address 11, which discharges seven bit lines, the most that any word does. This first estimate came before the read bench, which measures the row over all 16 words in "Read energy" below.

| corner | energy of the read (pJ) |
|---|---|
| tt | 14.3 |
| ss | 11.4 |
| ff | 17.9 |
| sf | 11.5 |
| fs | 11.4 |

### Read timing

Q[3:0] is valid from the falling edge of the clock until the next rising edge. While the clock is high, the output latches follow the sense inverters, so a Q that holds a 0 rises to 1 for a few nanoseconds after the rising edge and falls again once its bit line has discharged. A reader should take Q while the clock is low.

At the falling edge CKB rises one inverter delay before CK falls. In that window the address latches start to open while the word line is still enabled and the output latches are still open. A new address then has to pass a latch, two inverters, the decoder or the mux and the sense inverter before it can change a Q, so the output latch closes first, but only by a few gate delays. The read bench moves the address only just after rising edges, so no row holds this case. Copies of the read bench with the address moved 1 ns before, at and 1 ns after the falling edge read all 16 words without a wrong bit at tt, and the first two at ff as well (`signoff sim signoff/trim_rom.toml read` on copies of the tree, 20 December 2026).

## Read and leak benches

### Read

The read bench benches/read.sp reads all 16 words in address order with a 1 MHz clock. Each address bit toggles 2 ns after a rising edge, which is the hold time that the datasheet states, so address k + 1 arrives while word k is being read, and an address latch that passes it would select a second word line or the other column. Its post script benches/read_check.py takes Q[3:0] 10 ns before each following rising edge, compares them with the contents file and prints read.errors. The deck integrates the supply current from the first rising edge to the seventeenth and prints read.energy_pj, the energy per word.

| corner | read.errors (bits) | read.energy_pj |
|---|---|---|
| tt | 0 | 11.38 |
| ss | 0 | 9.17 |
| ff | 0 | 14.19 |
| sf | 0 | 9.21 |
| fs | 0 | 9.19 |

The figures come from `signoff run signoff/trim_rom.toml` (signoff 1.6c, 20 December 2026). The row read_pattern holds the read at tt and the stretch row read_all_corners at every corner. Both are met.

### Leak

The leak bench benches/leak.sp reads address 7, which holds 1111, and lets the clock stay low for 1 ms. It then reads the same address and lets the clock stay high for 4 ms. The deck runs in 2000 steps of 2.5 µs outside the edges. Its post script benches/leak_check.py averages the supply current over the last two fifths of each stopped phase, one fifth at a time, and refuses a run whose two averages differ by more than a tenth of the later one plus 0.05 nA, so a run that has not settled is an error and never a figure. It prints leak.idd_na for both phases, and leak.hold_errors, the outputs that no longer hold their 1 at the end.

| corner | clock stopped low (nA) | clock stopped high (nA) | hold errors |
|---|---|---|---|
| tt | 0.0065 | 0.0066 | 0 |
| ss | 0.055 | 0.058 | 0 |
| ff | 1.61 | 1.76 | 0 |
| sf | 0.0009 | 0.0006 | 0 |
| fs | 0.0005 | 0.0001 | 0 |

The figures come from the same run. The stretch row standby_leakage judges both currents and is met at every corner. A bit line that nothing holds falls within the run only where the cells leak most, so the row hold_high of our own holds the hold errors at zero at ff (design review DR18).

### Faults

| fault | what the patch does | caught by | figure |
|---|---|---|---|
| flipped_via_lvs | moves one via in the layout generator only | LVS | bit-line nets unmatched |
| flipped_via_read | moves one via in both the layout and the array's netlist, leaving the contents file | read_pattern | 2 bits |
| address_latch_open | clocks the address latches the wrong way round, so they pass while the clock is high (second review R2.1) | read_pattern | 28 bits |
| no_keeper | leaves out the four keepers, in the layout and the schematic | hold_high | 4 outputs |

Without its keepers the ROM also draws 0.28 mA with the clock stopped high at ff, as each sense inverter sits at mid-rail. That figure came from `signoff sim signoff/trim_rom.toml leak --corner ff` on a copy of the tree with the patch applied.

### Read energy

The read energy misses the stretch row read_energy by a factor of about two to three. By hand at tt, each read charges the following wiring from VDD once, with the net capacitances from the extraction (`signoff extract signoff/trim_rom.toml trim_rom`, 20 December 2026).

| part | per read | capacitance | energy at 3.3 V (pJ) |
|---|---|---|---|
| clock | CK and CKB | 234 fF | 2.55 |
| address | 26 toggles of AQ or AB over 16 reads, about 73 fF each | 118 fF | 1.28 |
| bit lines | 3.5 lines with a via on the read row, about 31 fF each | 108 fF | 1.18 |
| sense nodes | 1.75 zeros per word, each a sense node of 36 fF and a sense output of 38 fF | 129 fF | 1.40 |
| outputs | each Q that held a 0 pulses high at the rising edge, 1.75 per word at 39 fF | 69 fF | 0.75 |
| word line | one rise, 57 fF on average | 57 fF | 0.62 |
| decoder | the selected line's NAND output | 8 fF | 0.09 |
| wiring in all | | 723 fF | 7.87 |

The gates and junctions on these nets add about 80 fF more, mostly on the clock and address nets, which makes about 8.8 pJ against the 11.38 pJ of the read bench. We have not broken down the remaining 2.6 pJ. Three quarters of the energy is wiring, because the cells stand in two rows 210 µm long and their nets run side by side in one channel of tracks at the minimum space. The review of the plan estimated 2 to 3 pJ, most of it in the bit lines. That asks for a floorplan in which the precharge, mux, sense inverters and output latches stand beside the array and the clock runs a short way, and the row stays on the pending list until then.

### Leakage

By hand at ff, with the clock stopped low at address 7, the current is the off current of each device that has the full supply across it. The leak bench prints the off current of the three sizes concerned at ff: 22.4 pA for a 0.3 µm nmos, 34.2 pA for a 0.6 µm pmos and 65.9 pA for the 2 µm sense pmos. The off current grows far less than the width, so we take the 0.3 µm figure for the 0.6 µm nmos of the clock buffer and the NAND stacks as well.

| devices that leak | count | current (pA) |
|---|---|---|
| bitcells with a via, on precharged bit lines | 28 nmos | 627 |
| latch inverters, one nmos and one pmos in each of eight latches | 8 + 8 | 453 |
| word-line driver pmos | 8 | 274 |
| sense pmos | 4 | 264 |
| clock buffer, first nmos and second pmos | 1 + 1 | 88 |
| the NAND stack of word line 3, whose upper devices are on | 1 nmos | 22 |
| in all | | 1728 |

That is 1.73 nA against 1.61 nA simulated. The stacks of the other seven NANDs leak far less than one device, as their internal nodes float up and take the drain voltage off the device at the bottom.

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

### Pins

| pin | direction | layer and place |
|---|---|---|
| A[3:0] | input | Metal3, right edge |
| CLK | input | Metal3, right edge |
| Q[3:0] | output | Metal3, right edge |
| VDD | supply | Metal3, left edge |
| VSS | supply | Metal1, the tap ring, labelled on its left side |

### Address timing

A[3:0] must arrive the setup time before the rising edge of CLK and stay the hold time after it. Q[3:0] is valid from the falling edge until the next rising edge, and may pulse while CLK is high, as section "Read timing" explains.

| parameter | stated | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| setup of A[3:0] to the rising edge (ns) | 3 | 1.05 | 1.65 | 0.84 | 0.85 | 1.22 |
| hold of A[3:0] after the rising edge (ns) | 2 | 0.38 | 0.50 | 0.33 | 0.38 | 0.40 |

The bench benches/address_timing.py measured the corners with `signoff sim signoff/trim_rom.toml address_timing` (signoff 1.6c, 20 December 2026). It reads one word while the address changes to another near the edge, and halves the window between a time that fails and one that passes ten times, which leaves 10 ps. Addresses 3 and 12 differ in all four bits, and it runs the search with each as the word read, for both setup and hold, and takes the larger figure. The stated times round the slowest corner up to a whole nanosecond and add at least one more, for input edges slower than the bench's 1 ns and for mismatch, which the bench does not draw. The read bench moves the address the stated hold time after each rising edge.

As a second simulation, the read bench in a copy of the tree with its hold set to 0.2 ns, below the 0.38 ns found at tt, read 3 wrong bits at tt, at addresses 3 and 7, and with 0.6 ns it read none.

## Rules the design must keep

Each rule below closes a case in which the plan as written reads or trims wrongly.

### Address held through the read

A[3:0] pass through latches that are transparent only while the clock is low, and the ROM datasheet states their setup and hold times to the rising edge. The bit lines are precharged only while the clock is low, so once a word line has discharged a bit line during the high phase, nothing can restore it. If the address moved just after the rising edge, say from word 0 with a via to word 2 without one on the same bit line, the latch would store a 0 where a 1 is stored. The pattern bench therefore changes the address just after the rising edge, because a bench that changes it only while the clock is low cannot see this.

### Keeper at the sense inverter

Each sense-inverter input has a weak PMOS keeper to VDD, gated by that inverter's output. If the clock stops high, precharge stays off, and a selected bit line without a via floats. Leakage of the unselected via cells then pulls it down within milliseconds, the inverter sits at mid-rail drawing microamps, and the transparent output latch can flip. The keeper holds a high line high, and it is weak enough that one bitcell with a via still pulls the line through the trip point, after which the inverter output turns the keeper off. The leak bench prints leak.idd_na twice, once with the clock stopped low and once with it stopped high, each after the bit lines have settled.

### Regression gradient in place of the correlation

The ROM stores the regression gradient of slope against offset, r·σ_slope/σ_offset, in place of the correlation r. A die's offset comes from the one-point trim, and its expected slope correction is that offset times the gradient. The correlation alone cannot give it. For example, with r = 0.8 and σ_offset = 1 degree, a σ_slope of 0.05 mdeg/K gives a gradient of 0.04 mdeg/K per degree and a σ_slope of 0.20 mdeg/K gives 0.16. A die 1 degree off then needs four times more correction in the second case, yet storing r would write the same contents for both. The ROM datasheet gives the gradient's unit, scale, sign format and the order of its 4-bit words, and a test decodes the contents file by that format.
