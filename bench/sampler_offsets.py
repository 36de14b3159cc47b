"""Sampler input offsets from fixed-seed threshold mismatch on every transistor."""

import re

import numpy as np

SEEDS = tuple(range(12))
LANE_SAMPLERS = 4
SEARCH_MV = 32.0
PASSES = 8
CHECK_TOLERANCE = 0.1

SUBCKT = re.compile(r"(?ims)^\.subckt\s+sampler\s.*?^\.ends\b[^\n]*")
DEVICE = re.compile(r"(?i)^n\S*\s")


class OffsetError(RuntimeError):
    pass


def sampler_subckt(netlist):
    """The sampler's subcircuit as the netlist holds it."""
    found = SUBCKT.findall(netlist)
    if len(found) != 1:
        raise OffsetError(f"the netlist holds {len(found)} definitions of subcircuit sampler, not one")
    return found[0]


def device_count(subckt):
    return sum(1 for line in subckt.splitlines() if DEVICE.match(line))


def mismatched(subckt, name, normals):
    """The subcircuit renamed, with delvtrand = vthsigma x normal on each transistor in turn."""
    normals = list(normals)
    lines = subckt.splitlines()
    if device_count(subckt) != len(normals):
        raise OffsetError(f"{device_count(subckt)} transistors in the sampler but {len(normals)} draws")
    draws = iter(normals)
    out = []
    for line in lines:
        if re.match(r"(?i)^\.subckt\s+sampler\s", line):
            line = re.sub(r"(?i)^(\.subckt\s+)sampler", rf"\g<1>{name}", line)
        elif re.match(r"(?i)^\.ends\b", line):
            line = f".ends {name}"
        elif DEVICE.match(line):
            body = line.split("$", 1)[0].rstrip()
            line = f"{body} delvtrand={{vthsigma*{next(draws):.6f}}}"
        out.append(line)
    return "\n".join(out) + "\n"


def draws(seed, count):
    return np.random.default_rng(seed).standard_normal(count)


BENCH = """.param ui=71.43p tper={4*ui} t0=150p vcm=0.5 rsrc={200*rfactor}

* supplies ramp up from zero, as in the regeneration deck, for the operating point at ss and 0 C
vbench vddb 0 pwl(0 0 20p {vdd})
vsampler vdds 0 pwl(0 0 20p {vdd})
vck cksrc 0 pulse(0 {vdd} {t0} 13p 13p {tper/2-13p} {tper})

.subckt bench_qload d vdd vss
Nt d vdd m1 vss nmos_lvt l=20n nfin=1
Npt d vss m1 vdd pmos_lvt l=20n nfin=1
Np m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nn m2 m1 vss vss nmos_lvt l=20n nfin=1
Npk m1 vdd vdd vdd pmos_lvt l=20n nfin=1
Nnk m1 vss vss vss nmos_lvt l=20n nfin=1
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
Cw_d d vss {1f*cfactor}
.ends bench_qload
"""


def offset_deck(subckts, levels_mv):
    """Every seed's sampler at its own steady differential input, its first decision read before
    the second clock edge."""
    if len(subckts) != len(levels_mv):
        raise OffsetError(f"{len(subckts)} samplers but {len(levels_mv)} input levels")
    cards = []
    for k, level in enumerate(levels_mv):
        cards.append(f"""vp{k} srcp{k} 0 {{vcm+{level / 2:.5f}m}}
vn{k} srcn{k} 0 {{vcm-{level / 2:.5f}m}}
rp{k} srcp{k} inp{k} {{rsrc}}
rn{k} srcn{k} inn{k} {{rsrc}}
rck{k} cksrc clk{k} {{400*rfactor}}
cw_clk{k} clk{k} 0 {{1f*cfactor}}
xs{k} inp{k} inn{k} clk{k} q{k} vdds 0 sampler_seed{k}
xload{k} q{k} vddb 0 bench_qload
.meas tran decision_{k} find v(q{k}) at={{t0+tper-30p}}""")
    return ("sampler offsets, one mismatched sampler per seed\n.include header.spice\n.include cells.spice\n"
            "* KLU sparse solver\n.option klu\n\n" + "".join(subckts) + "\n" + BENCH + "\n"
            + "\n\n".join(cards) + "\n\n.tran 1p {t0+tper-20p}\n.end\n")


CHECK_DECK = """delvtrand check, threshold shift of one transistor of each type
.include header.spice

vg g 0 0.3
vsupply vdd 0 {vdd}
vn1 dn1 0 0.05
vn2 dn2 0 0.05
vp1 dp1 0 {vdd-0.05}
vp2 dp2 0 {vdd-0.05}
Nplain dn1 g 0 0 nmos_lvt l=20n nfin=1
Nshift dn2 g 0 0 nmos_lvt l=20n nfin=1 delvtrand={vthsigma}
Npplain dp1 g vdd vdd pmos_lvt l=20n nfin=1
Npshift dp2 g vdd vdd pmos_lvt l=20n nfin=1 delvtrand={vthsigma}

* gate voltage at 1 ua for each device
.dc vg 0 {vdd} 0.5m
.meas dc nplain when i(vn1)=-1e-6
.meas dc nshift when i(vn2)=-1e-6
.meas dc pplain when i(vp1)=1e-6
.meas dc pshift when i(vp2)=1e-6
.end
"""


def delvtrand_check(folder, run_deck, vthsigma):
    """The threshold shift that delvtrand = vthsigma gives each device type, in mV."""
    figures = run_deck(CHECK_DECK, folder, "delvtrand_check")
    wanted = ("nplain", "nshift", "pplain", "pshift")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise OffsetError(f"delvtrand check printed no {', '.join(missing)}")
    shifts = {"n": (figures["nplain"] - figures["nshift"]) * 1e3, "p": (figures["pplain"] - figures["pshift"]) * 1e3}
    for kind, shift in shifts.items():
        if abs(abs(shift) - vthsigma * 1e3) > CHECK_TOLERANCE * vthsigma * 1e3:
            raise OffsetError(f"delvtrand = {vthsigma} V moves the {kind}mos threshold by {shift:.3g} mV, "
                              f"not {vthsigma * 1e3:.3g} mV")
    return shifts


def bisect(decide, count, span=SEARCH_MV, passes=PASSES):
    """Input offsets of count comparators, each found by bisection of [-span, span] mV.

    decide(levels) returns, for each comparator, whether it reads a one at that differential input.
    A comparator whose bracket never leaves an end of the range has its offset outside it.
    """
    low = np.full(count, -span)
    high = np.full(count, span)
    for _ in range(passes):
        middle = (low + high) / 2
        ones = np.asarray(decide(middle), dtype=bool)
        if ones.shape != (count,):
            raise OffsetError(f"{ones.size} decisions for {count} samplers")
        high = np.where(ones, middle, high)
        low = np.where(ones, low, middle)
    stuck = np.flatnonzero((low <= -span) | (high >= span))
    if stuck.size:
        raise OffsetError(f"sampler {int(stuck[0])} has its offset beyond {span} mV either way")
    return (low + high) / 2


def sampler_offsets(folder, run_deck, netlist, vthsigma, vdd, seeds=SEEDS):
    """Each seed's sampler offset in mV (the differential input where its decision flips), their
    spread, and the delvtrand check. The first four seeds are the lane's samplers 0 to 3.

    q powers up low, so each offset is the threshold after a zero. The nominal sampler reads
    about 0.3 mV lower after a zero than after a one at tt, which moves every seed alike and
    leaves the spread as it is.
    """
    subckt = sampler_subckt(netlist)
    count = device_count(subckt)
    subckts = [mismatched(subckt, f"sampler_seed{k}", draws(seed, count)) for k, seed in enumerate(seeds)]
    shifts = delvtrand_check(folder / "check", run_deck, vthsigma)

    passes = []

    def decide(levels):
        figures = run_deck(offset_deck(subckts, levels), folder / f"pass{len(passes)}", "sampler_offsets")
        names = [f"decision_{k}" for k in range(len(seeds))]
        missing = [name for name in names if name not in figures]
        if missing:
            raise OffsetError(f"offset deck printed no {missing[0]}")
        values = np.array([figures[name] for name in names])
        undecided = np.flatnonzero((values > 0.1 * vdd) & (values < 0.9 * vdd))
        if undecided.size:
            raise OffsetError(f"sampler {int(undecided[0])} left q at {values[undecided[0]]:.3g} V, neither level")
        passes.append(levels)
        return values > vdd / 2

    offsets = bisect(decide, len(seeds))
    figures = {f"sampler_offset_mv_{k}": float(offsets[k]) for k in range(LANE_SAMPLERS)}
    figures.update({
        "sampler_offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "sampler_offset_mean_mv": float(np.mean(offsets)),
        "sampler_offset_seeds": len(seeds),
        "sampler_offset_resolution_mv": 2 * SEARCH_MV / 2 ** PASSES,
        "sampler_delvtrand_nmos_mv": shifts["n"],
        "sampler_delvtrand_pmos_mv": shifts["p"],
    })
    return figures
