KI = 0
CONTROL = 1
BAND_STEP = 2
PRESET_HIGH = 3
PRESET_LOW = 4
STATUS = 5
BAND = 6
CODE = 7

BAND_OVERRIDE = 0x80
INTEGRAL_FREEZE = 0x40

# a request is held this many logic cycles, then released as long. The two-flop synchroniser
# and the acknowledge take at most three on each edge, so one is to spare.
HALF_CYCLES = 4


def control(band=None, freeze=False):
    """CONTROL register value: band override with the forced band, and the integral freeze."""
    value = INTEGRAL_FREEZE if freeze else 0
    if band is not None:
        if not 0 <= band <= 31:
            raise ValueError(f"band {band} is outside 0 to 31")
        value |= BAND_OVERRIDE | band
    return value


def preset(code):
    """(PRESET_HIGH, PRESET_LOW) writes for a 10-bit code preset."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} is outside 0 to 1023")
    return [(PRESET_HIGH, code >> 2), (PRESET_LOW, code & 3)]


def schedule(writes, start, clock_period, high=HALF_CYCLES, low=HALF_CYCLES):
    """Times of each write's request edges: [(rise, fall, address, data)], one write after another
    from start, each `high` logic cycles high and `low` low (HALF_CYCLES by default)."""
    if start < clock_period:
        raise ValueError("the first write must start one logic cycle or more after time 0")
    if high < 2 or low < 2:
        raise ValueError(f"a request {high} logic cycles high and {low} low leaves no cycle for the synchroniser")
    out, time = [], start
    for at, (address, data) in writes:
        time = max(time, at)
        if not 0 <= address <= 7 or not 0 <= data <= 255:
            raise ValueError(f"register write {address}, {data} is out of range")
        rise = time
        fall = rise + high * clock_period
        out.append((rise, fall, address, data))
        time = fall + low * clock_period
    return out


def pwl(points, vdd, edge=50e-12):
    """A PWL list of a level that steps at the given (time, bit) points, from 0 at time 0."""
    text, level = ["0 0"], 0
    for time, bit in points:
        if bit != level:
            text.append(f"{time:.6e} {level * vdd:g}")
            text.append(f"{time + edge:.6e} {bit * vdd:g}")
            level = bit
    return " ".join(text)


def sources(writes, vdd, clock_period, start=0.0, high=HALF_CYCLES, low=HALF_CYCLES):
    """Voltage sources that drive the register port nodes reg_req, reg_we, reg_addr2..0 and
    reg_wdata7..0 for a list of (earliest time, (address, data)) writes. The address and data are
    set one logic cycle before the request rises and kept one cycle after it falls."""
    timed = schedule(writes, start, clock_period, high, low)
    request = [(point, bit) for rise, fall, _, _ in timed for point, bit in ((rise, 1), (fall, 0))]
    bus = {f"reg_addr{index}": [] for index in range(3)}
    bus |= {f"reg_wdata{index}": [] for index in range(8)}
    for rise, _, address, data in timed:
        settle = rise - clock_period
        for index in range(3):
            bus[f"reg_addr{index}"].append((settle, (address >> index) & 1))
        for index in range(8):
            bus[f"reg_wdata{index}"].append((settle, (data >> index) & 1))
    enable = [(rise - clock_period, 1) for rise, _, _, _ in timed[:1]]
    lines = [f"vreg_req reg_req 0 pwl({pwl(request, vdd)})", f"vreg_we reg_we 0 pwl({pwl(enable, vdd)})"]
    for node, points in bus.items():
        lines.append(f"v{node} {node} 0 pwl({pwl(points, vdd)})")
    return lines
