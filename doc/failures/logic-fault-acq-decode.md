# The acquisition-decode slip is invisible to the logic bench

The first planted logic fault left the coarse and fine search states out of the acq decode, so that the
binary searches run with the detector in tracking mode. A tracking decision wraps at half a period, and with
synthetic linear tables in which band 0 at ss passed 1.5 T at code 64, the search settled on Dm = 2T at
3.2 GHz and the bench failed 9 checks. With the block data measured on the present cells (tests/cases, model)
no code that the search tries in the band it takes lies past 1.5 T at 2.4 or 3.2 GHz, at any corner. The
tracking decision then equals the acquisition decision, the bench passed with the slip in place, and the
fault was not caught.

The planted fault is now the loss-of-lock rule without its armed gate (design review R3), which fails the
large step before lock and every clamp case. The acquisition decode is held by the rtl testbench
(tests/rtl/tb_dll_ctrl.sv), which checks acq against the sequencer state and fails with the same slip.
