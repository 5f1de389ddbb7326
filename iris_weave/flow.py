"""The library flow, stage by stage, for one cell or all of them.

    layout    cells/<cell>/layout.json (or lclayout half-rows) -> build/gds/<cell>.gds
    signoff   Magic DRC and KLayout DRC (between taps, abutment array),
              netgen LVS against the CDL written as source, Magic extraction with
              parasitic capacitance, XOR against every same-size kit cell
    function  the extracted netlist simulated in ngspice at every corner of
              tech.FUNCTION_CORNERS against the cell's Verilog model, every
              input through the kit's weak driver (SPEC.md section 2); a pass
              cell's DC test at the same corners

``python -m iris_weave library`` runs every stage for every cell in parallel
(jobs sized by ``nproc``) and writes ``reports/signoff.md``.
"""
from __future__ import annotations

import json
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import cells as cellsrc
from . import paths, tech
from .jobs import cpus
from .charz import functional, vectors
from .layout import dense, procedural
from .signoff import arrays, extract, klayout_drc, lvs, magic_drc, xor


def build_layout(cell: cellsrc.Cell, out: Path | None = None) -> Path:
    out = Path(out or paths.gds(cell.name))
    if cell.generator == "procedural":
        return procedural.generate(cell.layout_source, out, list(cell.pins), cell.labels)
    if cell.generator == "dense":
        return dense.generate(cell.layout_source, out, list(cell.pins), cell.labels)
    from .layout import lclayout_flow
    return lclayout_flow.generate_cell(cell, out)


def vector_set(cell: cellsrc.Cell) -> dict:
    if cell.bits:      # multi-bit storage: every bit, neighbours with different data
        ds = [d for d, _ in cell.bits]
        if cell.function == "latch":
            return vectors.latch_bank_vectors(ds, gate=cell.clock)
        if cell.function == "flop":
            return vectors.flop_bank_vectors(cell.clock, ds)
    if cell.function == "latch":
        return vectors.latch_vectors(d="D", gate="GATE")
    if cell.function == "flop":
        return vectors.flop_vectors(clk="CLK", d="D")
    if cell.function == "comb":
        if len(cell.inputs) <= vectors.EXHAUSTIVE_MAX_INPUTS:
            return vectors.comb_vectors(cell.inputs)
        mux = cell.extra.get("mux")
        if not mux:
            raise cellsrc.CellSourceError(
                f"{cell.folder}/definition.json: {len(cell.inputs)} inputs exceed the "
                f"exhaustive limit ({vectors.EXHAUSTIVE_MAX_INPUTS}) and no covering set is "
                "described (\"mux\": {\"data\": [...], \"select\": [LSB first]})")
        data, sel = list(mux.get("data", [])), list(mux.get("select", []))
        if sorted(data + sel) != sorted(cell.inputs):
            raise cellsrc.CellSourceError(
                f"{cell.folder}/definition.json: \"mux\" data {data} and select {sel} must "
                f"name every input once (inputs: {cell.inputs})")
        return vectors.mux_vectors(data, sel)
    raise cellsrc.CellSourceError(f"{cell.folder}: no vector set for function {cell.function}")


def tristate_outputs(cell: cellsrc.Cell) -> list[str]:
    """Outputs with a Liberty three_state condition in definition.json."""
    return sorted((cell.extra.get("liberty") or {}).get("three_state", {}))


@dataclass
class CellResult:
    cell: str
    generator: str
    width: float = 0.0
    height: float = 0.0
    sites: int = 0
    magic_drc: dict = field(default_factory=dict)      # layout -> error count
    klayout_drc: dict = field(default_factory=dict)
    magic_rules: dict = field(default_factory=dict)
    klayout_rules: dict = field(default_factory=dict)
    lvs: str = ""
    lvs_match: bool = False
    xor_equal: list = field(default_factory=list)
    function: dict = field(default_factory=dict)        # corner -> mismatches (-1: not run);
                                                        # pass cells: failed DC-test limits
    function_cpu: dict = field(default_factory=dict)    # corner -> CPU seconds of the check
                                                        # (this process and its ngspice/iverilog)
    dc: dict = field(default_factory=dict)              # pass cells: corner -> measured values
    pex: str = ""
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return (all(v == 0 for v in self.magic_drc.values())
                and all(v == 0 for v in self.klayout_drc.values())
                and self.lvs_match and not self.xor_equal
                and set(self.function) >= set(tech.FUNCTION_CORNERS)
                and all(v == 0 for v in self.function.values()))


def gds_checks(gds: Path, name: str, work: str) -> tuple[dict, dict, dict, dict]:
    """Magic and KLayout DRC of the cell in every sign-off layout
    (arrays.LAYOUTS: between taps, in the abutment array, with kit rows
    above and below)."""
    mag, kl, mrules, krules = {}, {}, {}, {}
    bdir = paths.work("signoff", work)
    for kind, make in arrays.LAYOUTS:
        tl = make(gds, name, bdir / f"{name}__{kind}.gds")
        n, errs = magic_drc.drc(tl.gds, tl.top, workname=work)
        mag[kind] = n
        mrules.update({f"{kind}:{k}": v for k, v in magic_drc.summary(errs).items()})
        n, rules = klayout_drc.drc(tl.gds, tl.top, workname=work)
        kl[kind] = n
        krules.update({f"{kind}:{k}": v for k, v in rules.items()})
    return mag, kl, mrules, krules


load_cell = cellsrc.load_any


def run_cell(name: str, corners=tuple(tech.FUNCTION_CORNERS)) -> CellResult:
    """Every stage of one cell; the function check at ``corners`` (by default
    every corner a tile meets, SPEC.md section 1).  An unknown corner is a
    ValueError naming it, raised before any stage runs."""
    corners = tuple(corners)
    for c in corners:
        tech.corner(c)
    with paths.lock(f"cell_{name}"):       # one build of a cell at a time
        return _run_cell(name, corners)


def _cpu() -> float:
    """CPU seconds of this process and of its children waited for."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def _run_cell(name: str, corners) -> CellResult:
    t0 = time.time()
    cell = load_cell(name)
    res = CellResult(name, cell.generator)
    gds = build_layout(cell)
    res.width, res.height = arrays.cell_size(gds, name)
    res.sites = int(round(res.width / tech.HD_ROW.site))
    res.magic_drc, res.klayout_drc, res.magic_rules, res.klayout_rules = gds_checks(gds, name, name)
    ports = list(cell.pins) + list(cell.power_pins)
    ext = extract.extract(gds, name, ports=ports)
    res.pex = str(ext.pex)
    lv = lvs.lvs(ext.lvs, cell.cdl, name)
    res.lvs, res.lvs_match = lv.reason, lv.match
    res.xor_equal = xor.xor_kit(gds, name)
    if cell.function == "pass":       # no logic: the stated DC test instead
        from .charz import passgate
        for corner in corners:
            c0 = _cpu()
            r = passgate.run(ext.pex, cell, corner, paths.work("functional", name) / corner)
            res.function[corner] = r.fails
            res.function_cpu[corner] = round(_cpu() - c0, 2)
            res.dc[corner] = {"r_on_ohm": r.r_on, "i_off_a": r.i_off}
        return _finish(res, t0)
    vs = vector_set(cell)
    for corner in corners:
        c0 = _cpu()
        r = functional.run(ext.pex, name, cell.verilog, vs, corner,
                           paths.work("functional", name) / corner,
                           tristate=tristate_outputs(cell),
                           combinational=cell.function == "comb")
        res.function[corner] = len(r.mismatches) if r.n_checked else -1
        res.function_cpu[corner] = round(_cpu() - c0, 2)
    return _finish(res, t0)


def _finish(res: "CellResult", t0: float) -> "CellResult":
    name = res.cell
    res.seconds = round(time.time() - t0, 1)
    out = paths.BUILD / "results" / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(asdict(res), indent=1))
    return res


def run_library(names: list[str] | None = None, jobs: int | None = None) -> list[CellResult]:
    names = names or paths.all_cells()
    jobs = jobs or max(1, min(len(names), cpus()))
    t0 = time.time()
    results: list[CellResult] = []
    print(f"[library] {len(names)} cells, {jobs} parallel jobs", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(run_cell, n): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            r = f.result()
            results.append(r)
            state = "clean" if r.clean else "FAILS"
            print(f"[library] {i}/{len(names)} {r.cell}: {state} "
                  f"(magic {r.magic_drc}, klayout {r.klayout_drc}, lvs {r.lvs_match}, "
                  f"xor {r.xor_equal or 'none'}, function {r.function}) {r.seconds}s", flush=True)
    results.sort(key=lambda r: r.cell)
    if set(names) == set(paths.all_cells()):      # the report covers the whole library
        write_report(results, time.time() - t0)
    return results


def report_row(r: CellResult) -> str:
    """One cell's row of reports/signoff.md: one function column per corner of
    tech.FUNCTION_CORNERS ('-': not run)."""
    f = " | ".join(str(r.function.get(c, "-")) for c in tech.FUNCTION_CORNERS)
    return (f"| {r.cell} | {r.generator} | {r.sites} | {r.width:.2f} x {r.height:.2f} "
            f"| {'/'.join(str(r.magic_drc.get(k)) for k, _ in arrays.LAYOUTS)} "
            f"| {'/'.join(str(r.klayout_drc.get(k)) for k, _ in arrays.LAYOUTS)} "
            f"| {'unique match' if r.lvs_match else r.lvs} "
            f"| {', '.join(r.xor_equal) or 'none'} | {f} |")


def dc_lines(r: CellResult) -> list[str]:
    """A pass cell's measured DC figures, as reports/signoff.md lists them."""
    out = []
    for corner, dc in r.dc.items():
        ron = ", ".join(f"{float(k):g} vdd: {v / 1e3:.2f} kohm" for k, v in dc["r_on_ohm"].items())
        ioff = max(dc["i_off_a"].values())
        out.append(f"- {r.cell} @ {corner}: R_on {ron}; worst off-leakage {ioff * 1e12:.1f} pA")
    return out


def write_report(results: list[CellResult], seconds: float) -> Path:
    lines = ["# Sign-off summary", "",
             "Written by `make library` (`python -m iris_weave library`). Every figure is",
             "measured by this run; DRC counts are for the cell between two kit taps, in",
             "the abutment array (itself, its mirror, a kit cell, two rows, taps) and with",
             "full kit rows above and below (taps only; inv_1 with taps), as OpenROAD",
             "orients the hd rows.",
             "Function (one column per corner a tile meets, SPEC.md section 1; the check",
             "of SPEC.md section 2, every input through the kit's",
             f"{tech.WEAK_DRIVER}): mismatches against the Verilog model (latch, flop,",
             "comb: the exhaustive truth table up to 8 inputs, the multiplexer covering",
             "set above); for a pass cell, the number of DC-test limits failed",
             "(on-resistance, off-leakage; measured values below).", "",
             "| cell | generator | sites | um x um | Magic DRC taps/abut/rows | KLayout DRC taps/abut/rows "
             "| LVS | XOR equal kit cells | "
             + " | ".join(f"function {c}" for c in tech.FUNCTION_CORNERS) + " |",
             "|---|---|---|---|---|---|---|---|" + "---|" * len(tech.FUNCTION_CORNERS)]
    lines += [report_row(r) for r in results]
    if any(r.dc for r in results):
        lines.append("")
    for r in results:
        lines += dc_lines(r)
    cpu = {c: sum(r.function_cpu.get(c, 0.0) for r in results) for c in tech.FUNCTION_CORNERS}
    lines += ["", f"Whole rebuild: {seconds:.0f} s with {cpus()} CPUs. Function check: "
              f"{sum(cpu.values()):.0f} CPU-s over every cell and corner ("
              + ", ".join(f"{c} {v:.0f}" for c, v in cpu.items()) + ").", ""]
    out = paths.ROOT / "reports" / "signoff.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))
    return out
