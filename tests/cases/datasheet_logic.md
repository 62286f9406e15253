# A logic note for tests/test_datasheet.py (not the project's)

## Register map

16-bit registers at word addresses. Reads have a latency of two cycles.

| addr | name | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | restart | 0 | write 1: restart |
| | | 1 | manual | 0 | 1: held in MANUAL |
| 0x01 | STATUS (ro) | 3:0 | step | - | the step |
| 0x06 | CAL_SET | 7:0 | cal_words | 16 | words per trial |
| 0x11 | RES_CODES (ro) | 3:0, 6:4 | cs, gm | 8, 4 | trained codes |

## The sequencer

Not part of the map.
