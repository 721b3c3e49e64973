CTRL, FCW, REGA, REGT, FILT, TRIM, STATUS, CODES = range(8)
NAMES = ("CTRL", "FCW", "REGA", "REGT", "FILT", "TRIM", "STATUS", "CODES")

FCW_MIN, FCW_MAX = 0x900, 0xC00
REGA_MIN, REGA_MAX = 512, 6144
REGT_MIN, REGT_MAX = 833, 62686
RHO_MIN, RHO_MAX = 10, 14

EN, PD, GATE, TRIM_AUTO, GAIN_AUTO, RESTART = 1, 1 << 1, 1 << 2, 1 << 5, 1 << 6, 1 << 7
LOCK, LOL, CAL_FAIL, REF_LOST, FCW_ERR = 1, 1 << 1, 1 << 2, 1 << 3, 1 << 4
STICKY_EVENTS = LOL | CAL_FAIL | REF_LOST
# lock and the state field follow the loop
STATUS_FREE = LOCK | 0x700

RESET = {CTRL: 0x65, FCW: 0xC00, REGA: 0x800, REGT: 0x12C0, FILT: 0x2A3, TRIM: 0xA}


def accepts(address, data, gain_auto):
    """Whether the register block takes a write, from the register rules alone."""
    if not 0 <= data <= 0xFFFF:
        raise ValueError(f"write data {data} is not a 16-bit word")
    if address == CTRL:
        return data >> 8 == 0 and (data >> 3) & 3 != 3
    if address == FCW:
        return FCW_MIN <= data <= FCW_MAX
    if address == REGA:
        return not gain_auto and REGA_MIN <= data <= REGA_MAX
    if address == REGT:
        return not gain_auto and REGT_MIN <= data <= REGT_MAX
    if address == FILT:
        rho = (data >> 4) & 0xF
        return data & 0xF == 3 and RHO_MIN <= rho <= RHO_MAX and data & 0x200 and data >> 10 == 0
    if address == TRIM:
        return data >> 4 == 0
    if address == STATUS:
        return data >> 5 == 0 and not data & 1
    if address == CODES:
        return False
    raise ValueError(f"no register at address {address}")


class RegisterModel:
    """What each register must read, clocked once a ref_b rising edge with the port and the values
    that calibration reports to the register block. CODES, lock and the state are not modelled; lol,
    cal_fail and ref_lost are known only once read set, after which they must hold until an accepted
    write of 1 clears them."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.values = dict(RESET)
        self.fcw_err = False
        self.known_set = 0
        self.calibrated_last = 0
        self.writes = []

    @property
    def gain_auto(self):
        return bool(self.values[CTRL] & GAIN_AUTO)

    @property
    def trim_auto(self):
        return bool(self.values[CTRL] & TRIM_AUTO)

    @property
    def running(self):
        return bool(self.values[CTRL] & EN) and not self.values[CTRL] & PD

    def clock(self, write=None, calibrated=0, rega_used=None, regt_used=None, trim_used=None):
        """One rising edge of ref_b. write is (address, data) or None; the rest are the register
        block's inputs before the edge. Returns whether the write was taken."""
        if calibrated != self.calibrated_last:
            if self.gain_auto:
                self.values[REGA], self.values[REGT] = rega_used, regt_used
            if self.trim_auto:
                self.values[TRIM] = trim_used
        self.calibrated_last = calibrated
        if write is None:
            return None

        address, data = write
        taken = accepts(address, data, self.gain_auto)
        self.writes.append((address, data, taken))
        if not taken:
            self.fcw_err = True
        elif address == CTRL:
            self.values[CTRL] = data & 0x7F
        elif address == FILT:
            self.values[FILT] = 0x203 | data & 0x1F0
        elif address == STATUS:
            if data & FCW_ERR:
                self.fcw_err = False
            # a new event at the same edge wins over the clear, so a cleared bit is not known either way
            self.known_set &= ~data
        elif address != CODES:
            self.values[address] = data
        return taken

    def check(self, address, word):
        """Differences between a read of address and the model, as text; empty when it agrees."""
        if address == CODES:
            return []
        if address != STATUS:
            expected = self.values[address]
            return [] if word == expected else [f"{NAMES[address]} reads {word:#06x}, {expected:#06x} expected"]
        problems = []
        if word & ~(STATUS_FREE | STICKY_EVENTS | FCW_ERR):
            problems.append(f"STATUS reads {word:#06x}, with bits outside its fields")
        if bool(word & FCW_ERR) != self.fcw_err:
            problems.append(f"STATUS fcw_err reads {int(bool(word & FCW_ERR))}, {int(self.fcw_err)} expected")
        lost = self.known_set & ~word
        if lost:
            problems.append(f"STATUS {lost:#x} cleared without an accepted write of 1")
        self.known_set |= word & STICKY_EVENTS
        return problems
