# The logic bench's RESTORE writes did not land

The first runs of the self-checking logic bench, with synthetic linear block tables standing in for the
measured ones, failed the slave history bound after every RESTORE of the random sequences. The trace showed
the codes and the lock flag unchanged on the edge of the write. The bench set we, addr and wdata and raised
uclk in the same cocotb callback, so the register block sampled the write port in the same time step as the
edge, and Icarus took the old values.

The bench now drives dll_ctrl through the model's harness, which sets every input half an update before the
rising edge of uclk. The register cases check that a RESTORE loads band, master code, slave code and a
cleared flag on the edge of the write.
