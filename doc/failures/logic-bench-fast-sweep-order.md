# The first FAST relock of the sweep was a 4 % step

The first logic bench run with the FAST relocks in the sweep failed 38 checks at 19 points (tt at every
rate, ss at 2.4 and 2.5 GHz, ff from 2.5 to 3.2 GHz), each a missing flag within 9 updates after the first
FAST step. The FAST = 0 relocks ended at −2 %, and the first FAST relock stepped from there to +2 %, about
10 codes at tt, 2.4 GHz (123 to 113). That lies beyond the 7-code window, so the three search decisions
agreed and RELOCK handed over to tracking as designed, which took longer than 9 updates.

The FAST part of the sweep now starts with the return to the rate from −2 %, then relocks with no step,
after +2 %, after the return from it and after −2 %, so that every FAST step is 2 % or none. The logic
then passed every check of the sweep with no change to the RTL.
