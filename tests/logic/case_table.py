from dataclasses import dataclass

STOP_PHASES = {
    "window1": "halfway through the first window (code 16)",
    "window2": "halfway through the second window",
    "window3": "halfway through the third window",
    "window4": "halfway through the fourth window",
    "window5": "halfway through the fifth window",
    "between": "in the skip between the second and third windows, 3 reference cycles after the band change",
    "acquire": "in acquisition after the search, 40 reference cycles after the release",
    "lock": "in lock, 200 reference cycles after lock is declared",
}
STOP_NS = (100, 1000, 10000)


@dataclass(frozen=True)
class Case:
    name: str
    group: str  # cases of one group share a simulator run
    about: str


CASES = [
    Case("reset", "a", "outputs after reset with both clocks stopped, either one stopped, both running, and reset while locked"),
    Case("cold_lock_edge", "a", "cold lock at tt with 4.0 GHz midway between codes 15 and 16"),
    Case("count_exact", "a", "code 15 counts exactly 256, so its bit is cleared and 15 is chosen as c + 1"),
    Case("count_above", "b", "code 15 counts exactly 257, so its bit is kept"),
    Case("tie_nearer_c", "b", "ss-like, c and c + 1 read 257 and 255 with the target nearer c"),
    Case("tie_nearer_next", "b", "ss-like, c and c + 1 read 257 and 255 with the target nearer c + 1"),
    Case("all_slow", "c", "every band too slow (code 0 at 3.95 GHz)"),
    Case("slow_limit", "c", "code 0 counts exactly 255, the slowest that passes"),
    Case("slow_over", "c", "code 0 counts exactly 254, one count too slow"),
    Case("all_fast", "d", "every band too fast (code 31 at 4.05 GHz)"),
    Case("fast_limit", "d", "code 31 counts exactly 257, the fastest that passes"),
    Case("fast_over", "d", "code 31 counts exactly 258, one count too fast"),
    Case("code0_lockable", "e", "4.0 GHz between codes 0 and 1, code 0 counted in a sixth window"),
    Case("no_feedback", "e", "oscillator dead, the first window times out"),
    Case("ref_step_lead", "e", "0.5 ns reference step in lock, reference leading"),
    Case("ref_step_lag", "e", "0.5 ns reference step in lock, reference lagging"),
    Case("lock_loss_relock", "f", "oscillator 3 band steps fast for 4 us in lock, relock with the code kept"),
    Case("lock_loss_search", "f", "oscillator 6 band steps fast from lock on, relock fails and a new search follows"),
    Case("en_drop", "g", "en low in the third window, then CONTROL.enable low in lock, each followed by a cold lock"),
    Case("registers", "g", "writes and reads of every register, reserved addresses, trim by band[4:2], ref_lost clear"),
    Case("register_mode", "g", "CONTROL.direct start with band, trim and DAC from registers, then band_override"),
    Case("track_step_down", "h", "window moved above vctrl in lock: one step down every 2 us until vctrl is inside"),
    Case("track_step_up", "h", "register mode with the window below vctrl: one step up every 2 us from lock on"),
    Case("track_short_flag", "i", "low then high each held 1.92 us step nothing, low held 2.08 us steps once"),
    Case("track_alternating", "i", "low and high taking turns every 1.5 us for 12 us step nothing"),
    Case("track_end_low", "j", "register mode from code 2 with low held: down to 0, held there, STATUS[7] set"),
    Case("track_end_high", "j", "register mode from code 125 with high held: up to 127, held there, STATUS[7] set"),
    Case("track_only_locked", "k", "low held from enable: no step before lock, none over a relock, code kept"),
    Case("track_new_search", "k", "tracked code kept in lock over a DAC write, relock fails, new search from DAC"),
    Case("ramp_tracked", "l", "cold lock at -40 C, then 165 C in 100 us with tracking: lock held"),
    Case("ramp_untracked", "m", "the same ramp with no tracking varactors: lock lost"),
    Case("trim_follow_down", "n", "register mode, trim 12, window above vctrl: one trim step down every 4 codes, 4 at code 30"),
    Case("trim_follow_up", "n", "register mode, trim 3, window below vctrl: one trim step up every 4 codes, 10 at code 92"),
    Case("trim_clamp_low", "o", "trim 5 tracked down 34 codes: held at 0 from code 44"),
    Case("trim_clamp_high", "o", "FOLLOW at 2 codes a step, trim 9 tracked up from code 70: held at 15 from code 82"),
    Case("trim_follow_off", "p", "FOLLOW off: trim 12 kept over 34 codes down, and a FOLLOW write in lock ignored"),
] + [
    Case(f"ref_stop_{phase}_{stop}ns", f"stop_{phase}", f"reference stopped for {stop} ns {about}")
    for phase, about in STOP_PHASES.items() for stop in STOP_NS
]

NAMES = [case.name for case in CASES]


def groups():
    """Case names by simulator run, in table order."""
    found = {}
    for case in CASES:
        found.setdefault(case.group, []).append(case.name)
    return found
