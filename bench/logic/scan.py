from dataclasses import dataclass, field

SCAN = 0x0F
SCAN_EYE = 0x10
SCAN_EDGES = 0x11
SCAN_ROW = 0x12
SCAN_ROW_LOW = 0x13
SCAN_ROW_HIGH = 0x14

START_SCAN = 1 << 0
CROSS_ONLY = 1 << 1
SCAN_BUSY = 1 << 8
SCAN_DONE = 1 << 9
SCAN_FAIL = 1 << 10

POINTS = 32 * 64
CROSS_POINTS = 32 + 63

# clk_ctrl cycles between training reads of the scan: longer than the acquisition time-out of
# 128 cycles, so that a point whose burst is never found has ended before the next read
SCAN_SPACING = 160


@dataclass
class ScanResult:
    busy: bool
    done: bool
    fail: bool
    bursts: int
    width: int
    width_start: int
    height: int
    height_bottom: int
    rows: dict = field(default_factory=dict)

    def as_dict(self):
        return {"scan_busy": int(self.busy), "scan_done": int(self.done), "scan_fail": int(self.fail),
                "scan_bursts": self.bursts, "scan_width": self.width, "scan_width_start": self.width_start,
                "scan_height": self.height, "scan_height_bottom": self.height_bottom,
                "scan_rows": {str(code): mask for code, mask in sorted(self.rows.items())}}


async def run_scan(bench, cross_only=True, bursts=None, after_read=None):
    """Start bist_scan and serve one training read per point until it ends or the reads run out.

    The passing positions of every completed row are read after each burst, so a full scan
    leaves the whole map in rows (Vref code to a 32-bit mask). after_read, where given, is
    awaited with the count of reads served after each read.
    """
    if bursts is None:
        bursts = (CROSS_POINTS if cross_only else POINTS) + 8
    await bench.write(SCAN, START_SCAN | (CROSS_ONLY if cross_only else 0))
    rows = {}
    served = 0
    status = await bench.read(SCAN)
    while status & SCAN_BUSY and served < bursts:
        await bench.read_burst_b()
        await bench.cycles(SCAN_SPACING)
        served += 1
        if after_read is not None:
            await after_read(served)
        code = (await bench.read(SCAN_ROW)) & 0x3F
        low = await bench.read(SCAN_ROW_LOW)
        rows[code] = (await bench.read(SCAN_ROW_HIGH)) << 16 | low
        status = await bench.read(SCAN)

    eye = await bench.read(SCAN_EYE)
    edges = await bench.read(SCAN_EDGES)
    return ScanResult(busy=bool(status & SCAN_BUSY), done=bool(status & SCAN_DONE), fail=bool(status & SCAN_FAIL),
                      bursts=served, width=eye & 0x3F, width_start=edges & 0x1F, height=(eye >> 8) & 0x7F,
                      height_bottom=(edges >> 8) & 0x3F, rows=rows)
