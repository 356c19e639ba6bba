# The corrections went to a band the loop never entered

The model bench measured bands up to the first whose delay at code 120 was at least 1.03 T, so that a band
would still serve after a 2 % step down. The interp run, the slave's launched anchors and the master's
running-WCK anchor all go to the last band measured. At tt, 2.4 GHz band 0 reaches T at code 120 but not
1.03 T, so band 1 was measured and corrected, while every model run locked and stayed in band 0. Band 0 kept
composed tables with band 1's fractions.

Measured in the same run at that corner (schematic), band 0's composed master table lay 0.90 and 0.87 ps
above Dm with WCK running at codes 115 and 116, and its rising strobe table lay 0.28 to 0.87 ps below the
launched delays at the pair ends. The unchanged bench at 04327af and the band-search bench at d68e6e3 were
both run at tt, 2.4 GHz, and their band 0 tables were compared.

The bench now stops at the band the search stops in (delay at code 120 reaching T), so that band gets the
corrections, and a later band is measured only when a model run reaches it. At tt, 2.4 GHz the model's
figures moved with the corrected tables: relock_cycles 13 to 12, flag_strobe_err_ps −1.33 to +1.64,
flag_strobe_fall_err_ps 4.29 to 4.33 and dither_pp_ps 2.31 to 2.00. The rising error at the lock flag from
reset moved from +0.79 to +1.42 ps at the same slave code (29), and the down relock now raises the flag at
slave code 30 instead of 29, so the worst of the three errors changed sign.
