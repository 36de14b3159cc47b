"""Fixed-seed threshold mismatch on every transistor of the slice, for the mismatch lane."""
import re

# each instance draws its own offset when the subcircuits are expanded, from the run's seed
DRAW = "delvtrand={vthsigma*agauss(0,1,1)}"
SEEDS = (11, 12, 13, 14)

DEVICE = re.compile(r"(?i)^N\S*\s")
SEED_OPTION = re.compile(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$")


class MismatchError(ValueError):
    pass


def _with_draw(line):
    # an inline comment after '$' must stay last
    body, dollar, comment = line.partition("$")
    return f"{body.rstrip()} {DRAW}" + (f" {dollar}{comment}" if dollar else "")


def mismatched_netlist(text):
    """The netlist with a threshold draw on every transistor that has none; at least one must get it."""
    lines = text.splitlines()
    out = []
    changed = 0
    index = 0
    while index < len(lines):
        line = lines[index]
        if DEVICE.match(line):
            statement = [line]
            while index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                index += 1
                statement.append(lines[index])
            if "delvtrand" not in " ".join(statement).lower():
                statement[-1] = _with_draw(statement[-1])
                changed += 1
            out.extend(statement)
        else:
            out.append(line)
        index += 1
    if changed == 0:
        raise MismatchError("the netlist holds no transistor without a threshold draw")
    return "\n".join(out) + "\n", changed


def seeded_header(text, seed):
    """The corner's header with the run's seed in place of its own."""
    if not isinstance(seed, int) or seed <= 0:
        raise MismatchError(f"seed {seed!r} is not a positive integer")
    if "vthsigma" not in text:
        raise MismatchError("the header sets no vthsigma")
    line = f".option seed={seed}"
    if SEED_OPTION.search(text):
        return SEED_OPTION.sub(line, text, count=1)
    return text.rstrip("\n") + f"\n{line}\n"
