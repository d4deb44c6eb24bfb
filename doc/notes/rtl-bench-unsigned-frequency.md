# Testbench frequency offset wrapped through an unsigned preset

In the first drift run of `tb/tidra_ctrl_tb.sv` the loop appeared to lose lock and stepped the coarse code from 16 to 23, with 7379 unlocked cycles. The trace showed the fine code rising steadily while the model's phase error kept growing at a constant rate, so the model was not responding to the codes.

The model's free-running frequency was set from `64 - reg_fine`. Since `reg_fine` is an unsigned 7-bit vector, the difference was unsigned and wrapped to about 4e9 whenever the preset was above 64. This put the model DCO near 1e15 Hz, where its phase aliased. The offset is now computed after casting the preset to `int`. The rerun gives one hand-over in each direction with no unlocked cycle, and the bench reports `failures = 0`.
