# code_reg: window too wide with gated_b inverted from gated

The first register took gated_b from an inverter on gated. At the falling strobe the master's nmos then turned
off one inverter delay before its pmos, and a rising d kept passing through the pmos alone. In the code_reg
bench at ss the last d that rose and was still captured came 29 ps after the strobe fell, a d that rose up to
37 ps after it still upset a stored 0, and setup plus hold came to about 19 ps (13.9 ps at tt) against the
15 ps target.

gated_b is now a NOR of clk and load_b, one gate from clk instead of three, and its series pmos is sized so
that gated_b rises about when gated falls. Setup plus hold is then 12.0 ps at ss.
