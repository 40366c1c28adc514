# pll_ctrl registers

The register bus runs in the `ref_clk` domain. A write takes effect on the rising reference edge at which `reg_we` is high, with the address on `reg_addr` and the data on `reg_wdata`. Read data is registered, so `reg_rdata` shows the register addressed at the previous rising edge. Writes are accepted from the third rising edge after `rst_n` rises, because the reset is released through a two-flop synchroniser. Unused bits read as zero, and unused addresses read as zero and ignore writes.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | control | read/write | 0 `hold` | 0 | freezes the accumulator in every mode |
| | | | 1 `bypass` | 0 | skips the band search and takes the band from register 0x2, sampled when the sequence starts |
| | | | 2 `open_loop` | 0 | drives the DAC from registers 0x3 and 0x4 instead of the accumulator |
| | | | 3 `relock` | 0 | a loss of lock starts a new band search |
| | | | 4 `start` | 0 | write 1 to restart the sequence from the band search (or bypass), reads 0 |
| 0x1 | divider | read/write | 3:0 `p`, 5:4 `s` | 0x08 | divider setting, N = 4P + S |
| 0x2 | band | read/write | 3:0 | 8 | band used in bypass, applied at once while bypass is active |
| 0x3 | dac_high | read/write | 1:0 | 2 | DAC code bits 9:8 for bypass preset and open loop |
| 0x4 | dac_low | read/write | 7:0 | 0 | DAC code bits 7:0 |
| 0x5 | status | read, bit 1 write 1 to clear | 0 `locked` | 0 | lock detected |
| | | | 1 `lost` | 0 | lock was lost since the last clear |
| | | | 2 `cal_fail` | 0 | band search ended on band 0 or 15 with the count outside 256 ± 24 |
| | | | 3 `tracking` | 0 | accumulator gain has reached the tracking gain |
| | | | 4 `rail_low` | 0 | accumulator at 0 |
| | | | 5 `rail_high` | 0 | accumulator at 1023.0 |
| | | | 6 `ref_missing` | 0 | reference monitor reports a stopped reference |
| 0x6 | state | read | 3:0 band, 6:4 sequencer state | 0x08 | state 0 bias wait, 1 start, 2 settle, 3 measure, 4 loop |
| 0x7 | count_high | read | 1:0 | 0 | last count, bits 9:8 |
| 0x8 | count_low | read | 7:0 | 0 | last count, bits 7:0 |
| 0x9 | code_high | read | 1:0 | 2 | DAC code driven, bits 9:8 |
| 0xA | code_low | read | 7:0 | 0 | DAC code driven, bits 7:0 |
| 0xB | gear | read | 2:0 | 0 | accumulator gain, 0 is 4 LSB a cycle and 7 is 1/32 LSB a cycle |

The sequencer starts on its own after reset. It enables the bias, waits 200 reference cycles, enables the ring, presets the DAC to mid-code and runs the band search. The last count (0x7 and 0x8) is the `div_clk` count of the latest window, 256 reference cycles during the search and 64 cycles in the loop.

Loss of lock comes from a count mismatch of more than one in a 64-cycle window, from 256 reference cycles with one sampler sign, or from the reference monitor. While `hold` is set the sampler-run criterion is disabled, and the count criterion and the reference monitor stay active. The pump enable, `lost` and `locked` follow the reference monitor directly, because the reference domain stops with the reference.
