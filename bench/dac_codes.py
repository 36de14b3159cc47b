"""The DAC's current at every code from the operating points of bench/decks/ring_dac_codes.sp."""

CODES = 1024
SEGMENT = 32
BINARY = (1, 2, 4, 8, 16)


class DacCodesError(ValueError):
    pass


def currents(figures):
    """Current into the held rail at each code: the code's thermometer segment plus its binary bits."""
    def read(code):
        name = f"ring_dac_current_ua_{code}"
        if name not in figures:
            raise DacCodesError(f"the code deck printed no {name}")
        return figures[name]

    zero = read(0)
    binary = {bit: read(bit) - zero for bit in BINARY}
    segments = [read(SEGMENT * k) for k in range(CODES // SEGMENT)]
    return [segments[code // SEGMENT] + sum(step for bit, step in binary.items() if code & bit)
            for code in range(CODES)]


def step_figures(figures):
    """Smallest and largest step between adjacent codes, in units of the mean step."""
    values = currents(figures)
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if lsb <= 0:
        raise DacCodesError(f"the current falls from code 0 to code 1023 ({values[0]:.4g} to {values[-1]:.4g} uA)")
    steps = [(high - low) / lsb for low, high in zip(values, values[1:])]
    worst = min(range(len(steps)), key=steps.__getitem__)
    return {"ring_dac_step_min_lsb": min(steps), "ring_dac_step_min_code": worst,
            "ring_dac_step_max_lsb": max(steps), "ring_dac_full_scale_ua": values[-1],
            "ring_dac_zero_ua": values[0], "ring_dac_lsb_na": lsb * 1e3}
