"""Timeline and pixel signals of the column benches.

Slots are 250 ns. The sequencer locks onto phi2 in slot 2, clears in slot 3, runs one idle line
(slots 4 to 20) and seven trials of 18 slots, so done rises at the start of slot 147. The bench drops
test in slot 148, the column clears in slot 149 and TDI line 0 begins with slot 150.
"""

SLOT = 250e-9
CLOCK = SLOT / 8
ROWS = 16
LINE_SLOTS = ROWS + 1
TRIAL_SLOTS = ROWS + 2
BITS = 7

RESET_RELEASE = 2 * SLOT + 50e-9
FIRST_TRIAL = 21
DONE_SLOT = FIRST_TRIAL + BITS * TRIAL_SLOTS
TEST_FALL = (DONE_SLOT + 1) * SLOT + 50e-9
TDI_START = DONE_SLOT + 3

TEST_STEP = 0.150
PIXEL_CM = 0.6
# the scene moves one row pitch in 17/16 of a line time, so every look at a scene line
# falls within 0.05 row of the same place
SPEED = ROWS / LINE_SLOTS / LINE_SLOTS
SAMPLE_IN_SLOT = 105e-9 / SLOT


def trial_read_slot(bit):
    """Read slot of the trial that decides this bit (bit 6 first)."""
    return FIRST_TRIAL + (BITS - 1 - bit) * TRIAL_SLOTS + TRIAL_SLOTS - 1


def end_of_phi2(slot):
    return slot * SLOT + 240e-9


def scene(position):
    """Differential pixel level (V) at a scene position in row pitches: dark, bright, then mid grey."""
    if position < 1.4:
        return 0.0
    if position < 3.3:
        return TEST_STEP
    return TEST_STEP / 2


def tdi_slot(line, row):
    return TDI_START + line * LINE_SLOTS + row


def look(line, row):
    """Scene position that pixel row `row` sees during TDI line `line`."""
    time = line * LINE_SLOTS + row + SAMPLE_IN_SLOT
    return SPEED * time - row


def pixel_levels(lines, trim_only=False):
    """Differential pixel level for every slot from 0 to the end of the run."""
    end = DONE_SLOT + 2 if trim_only else tdi_slot(lines, 0)
    levels = []
    for slot in range(end):
        if slot < TDI_START:
            levels.append(TEST_STEP)
            continue
        line, row = divmod(slot - TDI_START, LINE_SLOTS)
        levels.append(levels[-1] if row == ROWS else scene(look(line, row)))
    return levels


def scene_line_looks(scene_line):
    """The 16 levels that one scene line's capacitor integrates, row 0 first."""
    return [scene(look(scene_line + row, row)) for row in range(ROWS)]


def read_slot(scene_line):
    """The read of a scene line comes in the last slot of TDI line scene_line + 15."""
    return tdi_slot(scene_line + ROWS - 1, ROWS)


def pwl(levels, common, sign, edge=1e-9):
    """PWL text for one pixel input: a step at the start of each slot."""
    points = [(0.0, common + sign * levels[0] / 2)]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            start = slot * SLOT
            points.append((start, common + sign * levels[slot - 1] / 2))
            points.append((start + edge, common + sign * levels[slot] / 2))
    return " ".join(f"{time:.12g} {value:.6f}" for time, value in points)
