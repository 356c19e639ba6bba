# The transistor run started with the slave one step below its lock code

The first `loop` run at ss after the line repairs started the transistor run three codes below the lock
code (master code 16, lock code 19). A RESTORE write loads the slave with round(M/4), so the slave sat at
code 4 for the whole run, while the loop holds code 5 in lock (the crossing of Dm and T lies near master
code 19, and the logic moves S whenever its 12-update average is 2.5 codes or more from 4S). The run
read −1.30 ps on the rising edge and +2.41 ps on the falling edge, one slave step early on both, and those
figures were not in lock. Three codes off can load the lock slave code for only half of the lock codes,
whichever the direction.

The start code is now the first of three below, three above, two below and two above the lock code whose
RESTORE write loads the slave code held in lock. At ss this is code 21, two above, and the run then read
+0.81 ps (rising) and +4.49 ps (falling) with the slave at code 5. The bench prints the
slave code held in lock (from the measured master table), the slave code of the transistor run and that
of the settled model. A unit test covers every residue of the lock code.
