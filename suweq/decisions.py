"""Latch-decision model of the lane"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import special

from . import prbs

SLICERS = ("even_hp", "even_hn", "even_dl", "odd_hp", "odd_hn", "odd_dl")

# Serial bit 8m + P whose error sign err0 and err1 of word m carry. The errpath bench (schematic,
# all four corners) finds one 2 GHz period less latency in the error path than in the data
# demultiplexers, so the signs belong to the first two bits of the next word.
ERROR_POSITIONS = (8, 9)


@dataclass
class LaneParams:
    """Block data of one corner, every voltage referred to the slicer input (CTLE output)."""

    corner: str
    channel: str                    # "long" or "short"
    ui: float                       # s
    main: int                       # index of h0 in every cursor list
    cursors: dict                   # boost code (0..15) -> h[k] in V, one symbol of +1 through channel and front end
    short_cursors: list             # h[k] in V with cal_short asserted, boost code of the mode
    lsb: float                      # DAC step, V
    offsets: list                   # systematic offsets of SLICERS, V (decision is x + offset > code * lsb)
    noise_rms: float                # V
    sensitivity: float              # V, least input a latch resolves in one UI
    error_positions: tuple = ERROR_POSITIONS    # P of err0 and err1, serial bit 8m + P of word m
    notes: dict = field(default_factory=dict)   # where each figure came from


CHUNK = 64
LOOKAHEAD = 8                   # bits of the next chunk that an error position of 8..15 reaches
DAC_MIN = -128
DAC_MAX = 127
PATTERNS = ("idle", "prbs7", "prbs31", "1010")
PATTERN_BLOCK = 127 * 32        # PRBS bits made at a time, whole periods of PRBS7

# Word bit 8k + j of data carries serial bit 8j + k
_DATA_ORDER = np.array([8 * (w % 8) + w // 8 for w in range(CHUNK)])
_ERROR_ORDERS = {}


class ModelError(ValueError):
    pass


def params_from_dict(values):
    """A LaneParams from its JSON form; cursor keys may be strings."""
    try:
        cursors = {int(code): [float(v) for v in h] for code, h in values["cursors"].items()}
        params = LaneParams(
            corner=str(values["corner"]), channel=str(values["channel"]), ui=float(values["ui"]),
            main=int(values["main"]), cursors=cursors,
            short_cursors=[float(v) for v in values["short_cursors"]], lsb=float(values["lsb"]),
            offsets=[float(v) for v in values["offsets"]], noise_rms=float(values["noise_rms"]),
            sensitivity=float(values["sensitivity"]),
            error_positions=tuple(int(p) for p in values.get("error_positions", ERROR_POSITIONS)),
            notes=dict(values.get("notes", {})))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"lane parameters are incomplete or garbled: {error!r}") from None
    check_params(params)
    return params


def check_params(params):
    """Reject parameters that the model can't step."""
    if params.lsb <= 0 or params.noise_rms < 0 or params.sensitivity < 0:
        raise ModelError("lsb must be positive, noise and sensitivity non-negative")
    if len(params.offsets) != len(SLICERS):
        raise ModelError(f"{len(params.offsets)} offsets given for {len(SLICERS)} slicers")
    if not params.cursors:
        raise ModelError("no cursors")
    for h in list(params.cursors.values()) + [params.short_cursors]:
        if not 0 <= params.main < len(h) - 1:
            raise ModelError(f"main cursor {params.main} and h1 must lie inside {len(h)} cursors")
    check_positions(params.error_positions)


def check_positions(positions):
    """Error positions must be (even, odd), each from 0 to 15."""
    try:
        first, second = (int(p) for p in positions)
    except (TypeError, ValueError):
        raise ModelError(f"error positions {positions!r} are not two integers") from None
    if first % 2 != 0 or second % 2 != 1 or not (0 <= first <= 15 and 0 <= second <= 15):
        raise ModelError(f"error positions {tuple(positions)} must be (even, odd), each from 0 to 15")
    return first, second


def params_to_dict(params):
    """The JSON form of a LaneParams."""
    values = asdict(params)
    values["cursors"] = {str(code): [float(v) for v in h] for code, h in params.cursors.items()}
    values["error_positions"] = list(params.error_positions)
    return values


def params_from_json(text):
    """Both channels of a JSON snapshot's text: {"long": LaneParams, "short": LaneParams}."""
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"the snapshot is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise ModelError("the snapshot is not a JSON object")
    missing = [name for name in ("long", "short") if name not in document]
    if missing:
        raise ModelError(f"the snapshot has no {' or '.join(missing)} channel")
    return {name: params_from_dict(document[name]) for name in ("long", "short")}


def load_params(path):
    """Both channels of a JSON snapshot file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    return params_from_json(text)


def _pack_bits(bits):
    """An integer from bits of 0 and 1, bit 0 first."""
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def pack_data(bits):
    """64 serial bits (oldest first) to the data word: data[8k + j] = serial bit 8j + k."""
    return _pack_bits(_chunk(bits)[_DATA_ORDER])


def unpack_data(word):
    """The data word back to 64 serial bits."""
    if not 0 <= int(word) < (1 << CHUNK):
        raise ModelError(f"data word {word!r} is not 64 bits")
    bits = np.zeros(CHUNK, dtype=np.uint8)
    for k in range(8):
        for j in range(8):
            bits[8 * j + k] = (int(word) >> (8 * k + j)) & 1
    return bits


def error_keys(positions=ERROR_POSITIONS):
    """Serial bits of a chunk, counted from its first, whose error signs err carries: (h, j) -> n."""
    positions = check_positions(positions)
    return {(h, j): 8 * j + positions[h] for h in range(2) for j in range(8)}


def _error_order(positions):
    """Serial bits of err[0] to err[15], as an index array."""
    positions = check_positions(positions)
    if positions not in _ERROR_ORDERS:
        keys = error_keys(positions)
        _ERROR_ORDERS[positions] = np.array([keys[(h, j)] for h in range(2) for j in range(8)])
    return _ERROR_ORDERS[positions]


def pack_errors(error_bits, positions=ERROR_POSITIONS):
    """Error signs by serial bit to err[15:0]: err[8h + j] is the sign of bit 8j + positions[h].

    error_bits is indexed by serial bit from the chunk's first and reaches into the next chunk
    for positions of 8 and above. A sign that is missing or not 0 or 1 raises.
    """
    # Take a whole array of 0 and 1 in one go, anything else sign by sign
    if isinstance(error_bits, np.ndarray) and error_bits.ndim == 1:
        order = _error_order(positions)
        if len(error_bits) > order.max():
            signs = error_bits[order]
            if ((signs == 0) | (signs == 1)).all():
                return _pack_bits(signs.astype(np.uint8))
    word = 0
    for (h, j), n in error_keys(positions).items():
        try:
            sign = int(error_bits[n])
        except (IndexError, KeyError, TypeError, ValueError):
            raise ModelError(f"no error sign for serial bit {n}") from None
        if sign not in (0, 1):
            raise ModelError(f"error sign {sign} of serial bit {n} is not 0 or 1")
        word |= sign << (8 * h + j)
    return word


def unpack_errors(word, positions=ERROR_POSITIONS):
    """err[15:0] back to {serial bit: sign}."""
    if not 0 <= int(word) < (1 << 16):
        raise ModelError(f"error word {word!r} is not 16 bits")
    return {n: (int(word) >> (8 * h + j)) & 1 for (h, j), n in error_keys(positions).items()}


def _chunk(bits):
    bits = np.asarray(bits)
    if bits.shape != (CHUNK,) or not ((bits == 0) | (bits == 1)).all():
        raise ModelError(f"a chunk is 64 bits of 0 or 1, got shape {bits.shape}")
    return bits.astype(np.uint8)


class Lane:
    """The lane's slicers one clk250 cycle (64 serial bits) at a time."""

    def __init__(self, params, seed=1, pattern="idle", amplitude=1.0, planted=None, prbs_seed=0x7F):
        check_params(params)
        self.params = params
        self.random = np.random.default_rng(seed)
        self.offsets = np.array(params.offsets, dtype=float)
        for name, volts in (planted or {}).items():
            self.offsets[SLICERS.index(name)] += volts
        self.codes = [0] * len(SLICERS)
        self.boost = max(params.cursors)
        self.cal_short = True
        self.previous = 0
        self.prbs_seed = prbs_seed
        longest = max(len(h) for h in list(params.cursors.values()) + [params.short_cursors])
        self.past = np.zeros(longest)
        self.ahead = np.zeros(0)
        self.ahead_bits = np.zeros(0, dtype=np.uint8)
        self.noise_ahead = np.zeros(0)
        self.set_pattern(pattern, amplitude)
        self.last_x = self.last_bits = self.last_sent = None
        self.last_errors = {}

        # Keep the tables that stay fixed from cycle to cycle
        span = CHUNK + LOOKAHEAD
        self._thresholds = np.zeros(len(SLICERS))
        self._block = None
        self._taps = {}
        self._windows = {}
        odd = np.arange(span) % 2
        self._halves = (np.arange(3)[:, None] + 3 * odd) * span + np.arange(span)
        self._keys = list(error_keys(params.error_positions).values())
        self._error_order = _error_order(params.error_positions)

    def set_pattern(self, pattern, amplitude=None):
        """Change the far end from the next symbol not yet drawn."""
        if pattern not in PATTERNS:
            raise ModelError(f"unknown far-end pattern {pattern!r}")
        self.pattern = pattern
        if amplitude is not None:
            self.amplitude = float(amplitude)
        self.register = self.prbs_seed
        self.drawn = 0
        self._made = np.zeros(0, dtype=np.uint8)

    def set_codes(self, codes):
        if len(codes) != len(SLICERS):
            raise ModelError(f"{len(codes)} codes for {len(SLICERS)} slicers")
        for code in codes:
            if not DAC_MIN <= int(code) <= DAC_MAX:
                raise ModelError(f"DAC code {code} outside {DAC_MIN}..{DAC_MAX}")
        self.codes = [int(code) for code in codes]

    def cursors(self):
        if self.cal_short:
            return np.array(self.params.short_cursors, dtype=float)
        if self.boost not in self.params.cursors:
            raise ModelError(f"no cursors for boost code {self.boost}")
        return np.array(self.params.cursors[self.boost], dtype=float)

    def _cursor_column(self):
        """The cursors in force as a column, kept for each boost code."""
        key = "short" if self.cal_short else self.boost
        if key not in self._taps:
            self._taps[key] = self.cursors()[:, None]
        return self._taps[key]

    def _draw(self, count):
        """The far end's next bits and symbols."""
        if self.pattern == "idle":
            bits = np.zeros(count, dtype=np.uint8)
            return bits, np.zeros(count)
        if self.pattern == "1010":
            bits = ((np.arange(count) + self.drawn + 1) % 2).astype(np.uint8)
        else:
            # Make PRBS bits a block at a time, register at the block's end. PRBS7 comes back to
            # its register after every whole number of periods, so its block is made only once.
            if len(self._made) < count:
                degree = 7 if self.pattern == "prbs7" else 31
                key = (self.pattern, self.register, count)
                if self._block is None or self._block[0] != key:
                    make = prbs.prbs7 if degree == 7 else prbs.prbs31
                    block = make(max(count, PATTERN_BLOCK), self.register)
                    self._block = key, block, sum(int(block[-1 - age]) << age for age in range(degree))
                _, block, self.register = self._block
                self._made = np.concatenate([self._made, block])
            bits, self._made = self._made[:count], self._made[count:]
        self.drawn += count
        return bits, self.amplitude * (2.0 * bits - 1.0)

    def step(self):
        """One clk250 cycle: (data, err) packed as rx_logic takes them."""
        bits, errors = self.step_serial()
        return _pack_bits(bits[_DATA_ORDER]), _pack_bits(errors[self._error_order])

    def step_serial(self):
        """One clk250 cycle: 64 serial decisions and 72 error-slicer decisions.

        The error decisions reach LOOKAHEAD bits into the next chunk, decided with the codes in
        force now, for error positions of 8 and above.
        """
        h = self._cursor_column()
        main = self.params.main
        span = CHUNK + LOOKAHEAD

        # Draw symbols far enough ahead for the precursors
        need = span + main - len(self.ahead)
        if need > 0:
            bits, symbols = self._draw(need)
            self.ahead = np.concatenate([self.ahead, symbols])
            self.ahead_bits = np.concatenate([self.ahead_bits, bits])
        stream = np.concatenate([self.past, self.ahead])
        start = len(self.past)

        # Sum the cursors and the noise. The products are added row by row in tap order, because a
        # matrix product would round differently and move decisions at the edge of a slicer.
        windows = self._windows.get(len(h))
        if windows is None:
            windows = start + main - np.arange(len(h))[:, None] + np.arange(span)[None, :]
            self._windows[len(h)] = windows
        x = np.add.reduce(h * stream[windows], axis=0)

        # Keep the noise of the bits past the chunk, so that their data decisions in the next cycle
        # see the same input as the error slicer saw now
        noise = self.noise_ahead
        if self.params.noise_rms:
            noise = np.concatenate([noise, self.random.normal(0.0, self.params.noise_rms, span - len(noise))])
        else:
            noise = np.zeros(span)
        x += noise
        self.noise_ahead = noise[CHUNK:]
        self.last_sent = self.ahead_bits[:CHUNK].copy()
        self.past = stream[start + CHUNK - len(self.past):start + CHUNK]
        self.ahead = self.ahead[CHUNK:]
        self.ahead_bits = self.ahead_bits[CHUNK:]

        # Decide in every slicer. A slicer with a margin inside the sensitivity takes a coin flip
        # for each of its bits, drawn in slicer order in one call.
        self._thresholds[:] = self.codes
        margin = (x + self.offsets[:, None]) - (self._thresholds * self.params.lsb)[:, None]
        decision = (margin > 0).view(np.uint8)
        unsure = np.abs(margin) < self.params.sensitivity / 2
        if unsure.any():
            rows = np.flatnonzero(unsure.any(axis=1))
            flips = self.random.random((len(rows), span)) < 0.5
            decision[rows] = np.where(unsure[rows], flips, decision[rows])

        # Take each slicer in its own half: +h1, -h1 and error
        plus, minus, errors = decision.ravel()[self._halves]

        # Select the +h1 or -h1 slicer by the previous decision
        chosen = []
        previous = self.previous
        for taken_plus, taken_minus in zip(plus[:CHUNK].tolist(), minus[:CHUNK].tolist()):
            previous = taken_plus if previous else taken_minus
            chosen.append(previous)
        self.previous = previous
        bits = np.array(chosen, dtype=np.uint8)

        self.last_x = x[:CHUNK]
        self.last_bits = bits
        signs = errors.tolist()
        self.last_errors = {n: signs[n] for n in self._keys}
        return bits, errors


def pattern_bits(pattern, count, seed=0x7F, first=0):
    """Bits first to first + count - 1 of a pattern after Lane.set_pattern, as 0 and 1."""
    if pattern not in PATTERNS:
        raise ModelError(f"unknown far-end pattern {pattern!r}")
    if pattern == "idle":
        return np.zeros(count, dtype=np.uint8)
    if pattern == "1010":
        return ((np.arange(first, first + count) + 1) % 2).astype(np.uint8)
    return (prbs.prbs7 if pattern == "prbs7" else prbs.prbs31)(first + count, seed)[first:]


def filtered_levels(params, boost, sign, pattern="prbs31", amplitude=1.0, count=32768, first=0):
    """Noiseless slicer inputs (V) of the bits that the pattern filter takes for one sign of s.

    The bits are `count` bits of the pattern from bit `first` on, with an idle far end before
    the pattern's first bit. The filter takes bit n when d[n] = 1 and d[n - 1] = s, with the
    decisions taken as the bits sent.
    """
    if sign not in (1, -1):
        raise ModelError(f"the sign of s is +1 or -1, not {sign!r}")
    if boost not in params.cursors:
        raise ModelError(f"no cursors for boost code {boost}")
    if count < 1 or first < 0:
        raise ModelError(f"no bits from {first} on for a count of {count}")
    h = np.asarray(params.cursors[boost], dtype=float)
    main = params.main
    reach = len(h) - 1 - main

    # Take the bits that the cursors reach, idle before the pattern
    start = first - reach
    idle = max(-start, 0)
    bits = np.concatenate([np.zeros(idle, dtype=np.uint8),
                           pattern_bits(pattern, count + len(h) - 1 - idle, first=start + idle)])
    symbols = amplitude * (2.0 * bits - 1.0)
    symbols[:idle] = 0.0

    # Sum the cursors, precursors from the bits after n
    x = np.zeros(count)
    for index, tap in enumerate(h):
        lag = index - main
        x += tap * symbols[reach - lag:reach - lag + count]
    taken = (bits[reach:reach + count] == 1) & (bits[reach - 1:reach - 1 + count] == (1 if sign > 0 else 0))
    if not taken.any():
        raise ModelError(f"the {pattern} pattern gives no bit for the filter at s = {sign:+d}")
    return x[taken]


def error_probability(levels, threshold, noise_rms, sensitivity):
    """P(e = 1) of an error slicer at `threshold` (V), averaged over noiseless inputs `levels` (V).

    As in Lane.step_serial, a margin within half the sensitivity is decided by a coin flip.
    """
    margin = np.asarray(levels, dtype=float) - threshold
    half = sensitivity / 2
    if noise_rms > 0:
        above = special.ndtr((margin - half) / noise_rms)
        below = special.ndtr((-margin - half) / noise_rms)
    else:
        above = (margin > half).astype(float)
        below = (margin < -half).astype(float)
    return float(np.mean(above + 0.5 * (1.0 - above - below)))


def balance_point(params, boost, trims, planted=None, pattern="prbs31", amplitude=1.0, count=32768, first=0):
    """The model's filtered balance of sign-sign LMS, in DAC codes.

    trims are the six trimmed codes. The error slicer of half k decides at code
    trims[dl_k] + dLev + s h1, and LMS settles where P(e = 1), over both halves' filtered bits,
    is 1/2 for each sign of s. Returns dLev, h1, and for each sign the threshold T = dLev + s h1
    and the slope -dP/dT per code there.
    """
    if len(trims) != len(SLICERS):
        raise ModelError(f"{len(trims)} trims for {len(SLICERS)} slicers")
    offsets = np.array(params.offsets, dtype=float)
    for name, volts in (planted or {}).items():
        offsets[SLICERS.index(name)] += volts
    halves = [(int(trims[SLICERS.index(f"{half}_dl")]), offsets[SLICERS.index(f"{half}_dl")])
              for half in ("even", "odd")]

    def probability(levels, threshold):
        return np.mean([error_probability(levels, (trim + threshold) * params.lsb - offset,
                                          params.noise_rms, params.sensitivity)
                        for trim, offset in halves])

    found = {}
    for sign in (1, -1):
        levels = filtered_levels(params, boost, sign, pattern, amplitude, count, first)

        # Halve the bracket until P crosses 1/2
        low, high = -2 * abs(DAC_MIN) - 64.0, 2 * DAC_MAX + 64.0
        if not probability(levels, low) > 0.5 > probability(levels, high):
            raise ModelError(f"no balance point for s = {sign:+d} within the bracket")
        for _ in range(60):
            middle = (low + high) / 2
            if probability(levels, middle) > 0.5:
                low = middle
            else:
                high = middle
        threshold = (low + high) / 2
        slope = probability(levels, threshold - 0.5) - probability(levels, threshold + 0.5)
        found[sign] = {"threshold": threshold, "slope": slope}
    return {"dlev": (found[1]["threshold"] + found[-1]["threshold"]) / 2,
            "h1": (found[1]["threshold"] - found[-1]["threshold"]) / 2, "signs": found}
