# AGOLA datasheet

AGOLA stores 64 words of 4 bits in a 16 x 16 array of 6T cells with 4:1 column interleave.
Bit b lives on physical columns 4b to 4b+3, so A[1:0] picks the column inside each group and
A[5:2] picks the row. One access touches one row: 4 cells are selected and the other 12 are row
half-selected. During a write the 15 other cells of each written column are column
half-selected, with one bitline at the negative-bitline level.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.76 to 0.84 V, the only rail |
| CLK | in | 16 MHz; inputs are latched at the rising edge |
| RST_N | in | asynchronous reset of control and start-up logic; its release starts a calibration |
| A[5:0] | in | address: A[5:2] row, A[1:0] column in each group |
| D[3:0] | in | write data |
| RD, WR | in | read and write strobes, latched at the rising CLK; both high is a write; ignored while READY is low |
| PD | in | power-down, asynchronous: periphery, monitor and logic off, array kept |
| Q[3:0] | out | read data, held until the next read; 0 from PD until READY |
| READY | out | high once the codes are set; low during reset, calibration and power-down |

## Operation

An access starts at the rising CLK when a strobe was latched and READY is high. The access
runs from a self-timed delay chain of 18 long-channel inverters, so its length does not depend
on the clock's duty cycle, but CLK must stay high until it ends (about 12 ns at tt and 16 ns at
ss_cold, 0.76 V). The input latches are open while CLK is low, so A, D, RD and WR must be
stable from the falling edge before the access to the rising edge.

| Phase (delay after the access starts, tt 0.76 V) | Read | Write |
|---|---|---|
| precharge off, boost switch opens (BST_EN) | 0 | 0 |
| wordline rises (chain tap 2) | about 1.3 ns | about 1.3 ns |
| write step 1: low bitline to the clamped NBL line, high bitline to VDD | | 0 |
| sense amplifier fires, wordline falls (tap 6) | about 4 ns | |
| write step 2: NBL clamp opens, bank couples NBL below VSS (tap 6) | | about 4 ns |
| wordline falls (tap 14) | | about 9 ns |
| access ends: NBL clamped, boost ends, precharge returns one stage later (tap 18) | about 12 ns | about 12 ns |

## Assist codes

| Code | NBL depth at 0.76 V | Boost step at 0.76 V |
|---|---|---|
| 0 | 0 (clamp stays on) | 0 (switch stays on) |
| 1 | about -60 mV | about +45 mV |
| 2 | about -120 mV | about +90 mV |
| 3 | about -190 mV | about +135 mV |

The start-up logic counts each ring for 16 cycles (1 us) into a counter that saturates at 127,
then maps the pair of counts to the two codes through rtl/code_table.txt. The table reads skew
from the ratio of the counts and speed from their sum. It is hand-set from ring runs at the
five corners, three supplies and three temperatures until the margin model generates it.

## Power-down

PD turns off the VDDP header. The always-on power block clamps every wordline and the NBL line,
forces the boost switch on, and holds Q and READY at 0. On PD release the wake sequencer keeps
control and the start-up logic in reset until VDDP is good, then releases them into a new
calibration; the clamps, the boost override and the output isolation stay until READY rises.
An access in flight when PD rises is abandoned, and only its own word may be lost.
