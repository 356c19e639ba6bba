# The transistor check run judged an update before the preset

The first two-run loop bench at tt reported no lock although the transistor run held the lock code. The
logic's outputs stay at 0 until the first uclk edge after reset, so the first sampled update carried code 0,
and the update clock's first period after reset release was short. Both the hold and the count checks saw
them.

The check now starts at the first update that carries the preset code, and fails if the preset never
arrives. A unit test covers a record that starts with code 0.

The preset pins have since been replaced by a RESTORE write at the first update clock edge, and the check
starts at the first update that carries the written start code in the same way. It also ignores a short
update clock pulse at power-up, which would otherwise take its codes from the update after it.
