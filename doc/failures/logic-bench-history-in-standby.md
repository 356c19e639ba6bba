# The slave history check moved through standby

The first check of the slave bound (|A - 4S| < 2.5 whenever locked) shifted its own copy of the master
history on every update. The logic shifts its history only on tracking edges, so after a standby of a few
updates the check's average drifted from the logic's and it reported the bound broken (A - 4S = 3.0 at
S = 4) in random sequences where the logic was right.

The check now shifts its history only on an edge that follows a tracking update and does not enter
standby, and loads it at a RESTORE write and where acquisition ends. A unit test covers the loads.
