# Two Icarus cosimulations in one ngspice run

The first behavioural loop put the logic and the bench-side models of the analog blocks into two d_cosim
instances, both on Icarus. ngspice printed "This VVP simulation has already run and can not be reused" and
the run never reached its end. Icarus's engine is loaded once a process.

The behavioural loop now has one Verilog top (`benches/behavioural/dll_behavioural.v`) that instantiates
the logic beside the models, and ngspice only drives WCK, reset and the preset through one d_cosim.

The behavioural loop has since been retired. The settling run of the `loop` bench now drives the logic
under cocotb around the loop model, with no ngspice in it.
