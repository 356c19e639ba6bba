# ivlng hangs on an output port wider than 32 bits

The first cosimulation of `dll_cosim`, with all 74 outputs in one `dout[73:0]` port, hung ngspice at full CPU at the first uclk edge after reset release. A 4 ns transient of the scratch deck (Icarus through `d_cosim`, `simulation="ivlng"`) had not finished after 60 s, while the same deck stopped at 3.5 ns, just before that edge, ran to its end.

The Icarus shim keeps the value of each port in a single 32-bit word and walks the changed bits with a mask that starts at bit `width - 1`. For a 74-bit port the shift overflows, the mask never meets the changed bits and the loop does not end. Input ports are limited in the same way.

The wrapper now drives `dout_upper[73:64]`, `dout_middle[63:32]` and `dout_lower[31:0]`, declared in that order. ngspice concatenates ports in declaration order, most significant bit first, so the deck still lists 74 nodes from `dout[73]` to `dout[0]`. With this change the 60 ns deck ran in about 2 s, and every output, decoded against `strobe_dll/codes.py` and a reference of the bang-bang loop, matched at each of 24 updates.
