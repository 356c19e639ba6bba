# The logic bench ran on block data of a line that had changed

The block data of the logic bench (tests/cases/blocks_{tt,ss,ff}.json) were measured by hand with the
`logic_blocks` bench on the cells of 2d38a5b. The doubled wire loads, the interpolator keeper and the
resizing of the divider and the code register came after, and the bench went on passing on tables of a
line that no longer existed. The generator wrote down the last commit that touched cells/, but nothing
compared it with the cells in the tree.

The old tables chose other bands than the present cells do. The band search rule of the bench gives these
bands from 2.4 to 3.2 GHz in 100 MHz steps (ss takes band 0 on both).

| block data | tt | ff |
|---|---|---|
| cells of 2d38a5b | 1, 1, 0, 0, 0, 0, 0, 0, 0 | 3, 3, 3, 2, 2, 1, 1, 1, 1 |
| make logic-cases at 6a860f7 | 0 at every rate | 3, 2, 2, 1, 1, 1, 1, 1, 0 |

`make logic-cases` now runs `logic_blocks` at the three corners at once and writes the case files with
tests/gen_logic_cases.py. The bench records the sha256 of cells/*.sp when its run starts, the generator
refuses a run whose hash differs from cells/, and tests/test_logic_cases.py fails when any case file's hash
no longer matches. A change of any cell therefore fails pytest until the data are measured again.

Every case kept its outcome on the new data. The sweep's figures in `signoff sim signoff/strobe_dll.toml
logic --corner tt_0p70v_25c` (model) on both sets of data are given below. The run at 6a860f7 holds the old
data and the one at 6da0e3e the new.

| figure | old data, 6a860f7 | new data, 6da0e3e |
|---|---|---|
| checks, failures | 2068, 0 | 2068, 0 |
| largest lock count (updates) | 30 (ff, 2.4 GHz) | 30 (ff, 2.4 GHz) |
| largest relock count (updates) | 13 (tt, 2.7 GHz, +2 %) | 13 (tt, 2.4 GHz, +2 %) |
| worst rising strobe − T/4 at a flag (ps) | −3.33 (ff, 2.4 GHz, −2 %) | −2.84 (ss, 2.6 GHz, −2 %) |
| worst falling strobe − T/4 at a flag (ps) | 6.47 (ss, 2.8 GHz, +2 %) | 6.45 (ss, 2.6 GHz, +2 %) |
