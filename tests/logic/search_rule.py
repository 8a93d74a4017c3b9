TARGET = 256
SLOW_LIMIT = 255
FAST_LIMIT = 257


def replay(windows):
    """Trial codes, chosen code and cal_fail that the search rule gives for the counts of WINDOWS.

    WINDOWS holds the finished windows of one search in order, as dicts with band, count and void.
    Returns (trial codes, code, cal_fail); code is None while the search is incomplete.
    """
    band, trial, sixth = 16, 16, False
    count_c = count_next = None
    trials = []
    for window in windows:
        trials.append(band)
        if window["void"]:
            band, trial, sixth = 16, 16, False
            continue
        if sixth:
            count_c = window["count"]
            return trials, *_choose(0, count_c, count_next, True)
        keep = window["count"] > TARGET
        if keep:
            count_c = window["count"]
        else:
            count_next = window["count"]
        band = (band if keep else band & ~trial) | (trial >> 1)
        trial >>= 1
        if trial == 0 and band != 0:
            return trials, *_choose(band, count_c, count_next, False)
        if trial == 0:
            sixth = True
    return trials, None, None


def _choose(band, count_c, count_next, sixth):
    if band == 31:
        return 31, count_c > FAST_LIMIT
    cal_fail = sixth and count_c < SLOW_LIMIT
    choose_c = abs(count_c - TARGET) < abs(count_next - TARGET)
    return (band if choose_c else band + 1), cal_fail
