# Sequencer: illegal divider values accepted

The divider register checked only wdata[3:0], so a word with upper bits set and 6 to 10 in its low bits was taken. On the RTL of 736fa1f (bench of commit 71e6f5a) the logic case div_write_illegal saw 0x0016, 0x0018, 0x0106, 0x8008 and 0xFFF7 taken as P = 6, 8, 6, 8 and 7, each ending lock, and the sweep of every 16-bit word (benches/logic/div_register_test.sv) found 16380 writes after which P differed from the last legal value.

## Fix

A write to div is taken only if the whole word is 6 to 10. Any other word keeps P and sets the refused bit (div bit 4), which the next accepted write clears. The sweep finds no error, and the case keeps lock through every illegal write.
