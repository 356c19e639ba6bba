# dcei: weight change inside a window

A scratch testbench changed the weight about 85 ps before the early input's rising edge. At ss with 40 ps spacing, the curve then jumped by 26 ps at weight 8 and lost monotonicity on the falling edge. That change falls close to the end of the previous falling window, where the late input, y and then rb are still moving, which is the likely cause. A weight change is hitless only while both inputs are static and y has settled. Where the quiet gap sits depends on band, pair and corner, so the interp testbench finds it in a short probe run for each band and places each change in its middle. It fails if any edge of tap a, tap b or y lies within 15 ps before or 30 ps after a change.
