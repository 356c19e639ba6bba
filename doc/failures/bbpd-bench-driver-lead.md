# bbpd bench: coarse sweep missed the threshold

The bench drives fb through an inverter that stands in for the master's strobe_buf with 20 fF. Its delay
(about 27 ps at tt) was first left out of the programmed skews, so every measured skew of the coarse sweep
came out 17 to 35 ps late and no decision read up. The source is now launched 27 ps early, and the skew is
always taken from the simulated waveforms at the buffer inputs.

The same trap came back at ss, where the driver is slower and the coarse sweep again read no up. A rerun
centred on the measured offset recovered the threshold, but took the ss bench to 197 CPU seconds. The bench
now starts with one update at the 27 ps lead, measures the offset from the fb source to the buffer input
there, and places the coarse sweep on the measured offset (130 CPU seconds at ss).
