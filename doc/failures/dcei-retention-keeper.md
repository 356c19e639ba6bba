# dcei: retention keeper holds rb half way

The first retention cell was a three-input C-element (a, b, yb) with 2-fin stacks and a weak keeper (an inverter and a feedback stack of two 1-fin rvt devices). In the interp testbench at ss (0.665 V, 110 C) on the real line, the odd pair reached DNL 1.7 in band 1 and 2.5 in band 2, while tt and the even pair were clean. A probe of rb showed it rising to only 0.3 V after the falling window, because the three 2-fin pmos in series could not overcome the keeper at ss. The pull-down legs were then barely armed, and y crept down on the common stack alone.

Delaying yb through three inverters instead of one made the curves worse and was dropped. The keeper was removed, since rb floats only for the length of one window, and the stacks were widened to 4 fins to drive the 64 fins of tail gates. Band 2 at ss was then monotonic, with steps between 3.2 and 6.5 ps on the odd rising edge.
