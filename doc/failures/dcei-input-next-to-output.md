# dcei: input devices next to y

A variant with the input devices next to y and the select devices next to the tail was tried at tt with driven inputs. Its steps formed a U (first and last steps large, middle steps small) and the span of a pair fell short of the spacing by up to 3 ps (20 ps spacing, falling edge: span 17.0 ps, DNL 0.43). Each input edge couples into y through every leg, selected or not, and the unselected legs share charge with y. The select devices were put back next to y.
