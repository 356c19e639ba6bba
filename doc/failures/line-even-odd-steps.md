# Even and odd coarse steps differed

The step from an even tap to the next odd tap and the step from an odd tap to the next even tap differed
by 1.5 to 5 ps at tt in band 0, with the sign flipping between rising and falling WCK edges (five- and
seven-cell scratch lines with the real interpolator and strobe buffer). A step adds one forward nand,
one return nand and the difference of two turn nand delays, and which of them switch on a falling output
alternates with the tap. The turn nand term enters with the opposite sign, so widening the turn or
return nmos made it worse rather than better.

The forward nand nmos was set to 7 fins against 4-fin pmos, with the turn nand at 6/10 and the return
nands at 6/12. The steps then differ by about 0.7 ps in bands 0 and 1. Bands 2 and 3 are
worse, see line-switched-load-edges.md.
