* supplies from zero, then reset
* RST_N must stay low until VDDA and VDDD are both valid. From its release the sequencer
* powers the analog part through a park of 98 clock cycles, and a wake asked for earlier
* starts on the park's last cycle, so the first decision starts 1.0 us after valid supplies.
.param supply_valid=150n release=175.5n
VDDD vddd 0 PWL(0 0 50n {vddd})
VDDA vdda 0 PWL(0 0 50n 0 {supply_valid} {vdd})
IBIAS 0 ibias 10u
VRST rst_src 0 PWL(0 0 {release-0.1n} 0 {release+0.1n} {vddd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_1
