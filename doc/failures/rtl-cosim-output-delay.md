# d_cosim delays every output by 1 ns unless told otherwise

In the scratch cosimulation deck the codes from `dll_cosim` reached ngspice about 1 ns after each uclk edge (the edge at 3.515 ns produced the preset code at 4.523 ns). At 3.2 GHz that is more than three WCK cycles, which moves every code change against the ld and sel windows of div8.

The cause is the `delay` parameter of the `d_cosim` model, which defaults to 1.0e-9 and is added to every output event. The model line must set it, for example `.model ctl d_cosim simulation="ivlng" sim_args=["dll.vvp"] delay=10p`. With `delay=10p` the codes crossed mid-supply 17 ps after the uclk source, which includes the 10 ps ramp of the `dac_bridge`.
