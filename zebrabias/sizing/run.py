"""The block reports of the command line: size, run the check decks, print."""

import collections
import concurrent.futures
import os

from ..backend.canvas import write_text_atomic
from ..errors import ZebrabiasError
from ..prims.base import check_folder, check_output
from . import biasgen, fcota, ngspice, ota_check, spec

# kit sections the sign-off corners use
SECTIONS = {"mos_tt": ("tt",), "mos_ss": ("ss_hot", "ss_cold"), "mos_ff": ("ff_hot",)}
KIT_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
SUPPLY_VDD = 3.3

# a block command's report text and the targets it leaves unmet
Report = collections.namedtuple("Report", "text unmet")


def parse_sections(text):
    """'mos_tt,mos_ss' to the sign-off corners they hold, in the given order."""
    names = [part.strip() for part in str(text).split(",")]
    if not names or any(not name for name in names):
        raise ZebrabiasError(f"corners '{text}': give kit sections separated by commas, for example mos_tt,mos_ss")
    seen = []
    for name in names:
        if name in seen:
            raise ZebrabiasError(f"corners '{text}': {name} is given twice")
        seen.append(name)
        if name not in SECTIONS:
            if name in KIT_SECTIONS:
                raise ZebrabiasError(f"no sign-off corner runs {name}; the sizing covers {', '.join(SECTIONS)}")
            raise ZebrabiasError(f"unknown kit section '{name}'; known: {', '.join(SECTIONS)}")
    return [corner for name in names for corner in SECTIONS[name]]


def fcota_report(spec_path, bias_spec_path, sections, work="build/sizing", bias=None, jobs=None):
    """Size the OTA, run its check deck at the corners of sections and return the Report.

    bias is a bias generator sizing of the same spec to reuse. When None, the
    bias generator is sized once here and that one result serves every step.
    jobs is the number of ngspice runs at once, the usable cores when None."""
    jobs = ngspice.check_jobs(jobs)
    for folder in ("biasgen", "fcota"):
        check_folder(os.path.join(work, folder))
    corners = parse_sections(sections)
    mdac = spec.load(spec_path, kind="mdac")
    bias_spec = spec.load(bias_spec_path, kind="biasgen")
    biasgen.check_leg_sizes(bias_spec, mdac)
    if bias is None:
        bias = biasgen.size(bias_spec, work=os.path.join(work, "biasgen"), jobs=jobs)
    elif getattr(bias, "spec", None) != bias_spec:
        raise ZebrabiasError(f"the bias sizing given was made from another spec than {bias_spec_path}")
    design = fcota.size(mdac, bias)
    checks = run_checks(design, corners, os.path.join(work, "fcota"), jobs)
    return Report(fcota.report(design, corners, checks), list(design.unmet))


def run_checks(design, corner_names, work, jobs=1):
    """The check deck at each corner, and at ff_hot also at the supply row's 3.3 V, jobs at once."""
    point = ota_check.from_design(design)
    runs = {}
    for name in corner_names:
        corner = design.corners[name]
        runs[name] = (corner, corner.vdd, design.bias.corner_ratio[name])
        if name == "ff_hot":
            runs["ff_hot_3v3"] = (corner, SUPPLY_VDD, design.bias.corner_ratio[name])

    def check(key):
        corner, vdd, ratio = runs[key]
        return ota_check.run(point, corner.process, corner.temp, vdd, ratio, os.path.join(work, key))

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        return dict(zip(runs, pool.map(check, runs)))


def biasgen_block(bias_spec_path, legs, pd_mode, trim_bits, out="build/blocks", work="build/sizing",
                  mdac_spec_path="mdac1", jobs=None, gds=False, backend=None):
    """Write the bias generator's netlist and report into out; returns the Report.

    The legs must follow the scaling S of the MDAC spec at mdac_spec_path. jobs
    is the number of ngspice runs at once, the usable cores when None."""
    from ..blocks import BiasGen

    jobs = ngspice.check_jobs(jobs)
    names = [part.strip() for part in str(legs).split(",")]
    bias_spec = spec.load(bias_spec_path, kind="biasgen")
    mdac = spec.load(mdac_spec_path, kind="mdac")
    block = BiasGen(legs=names, trim_bits=trim_bits, pd_mode=pd_mode, spec=bias_spec, mdac=mdac)
    netlist_path = os.path.join(out, f"{block.name}.spice")
    report_path = os.path.join(out, f"{block.name}.report.txt")
    gds_path = os.path.join(out, f"{block.name}.gds")
    layout_report = os.path.join(out, f"{block.name}.layout.txt")
    check_folder(out)
    check_folder(os.path.join(work, "biasgen"))
    for path in (netlist_path, report_path) + ((gds_path, layout_report) if gds else ()):
        check_output(path)
    if gds:
        from ..backend import select
        select(backend)

    design = biasgen.size(bias_spec, legs=names, pd_mode=pd_mode, work=os.path.join(work, "biasgen"), jobs=jobs)
    counts = {}
    for model, w, l in block.devices():
        counts[(model, w, l)] = counts.get((model, w, l), 0) + 1
    lines = [f"biasgen block: legs {', '.join(block.legs)}, {block.trim_bits} trim bits, pd_mode {block.pd_mode}",
             f"ports: {' '.join(block.ports)}",
             f"trim half unit {block.half_w:g}/{block.half_l:g} um, M1 {block.m1_count} half units, "
             f"M2 {block.k * block.m1_count}", "",
             "| Device | W | L | Count |", "|---|---|---|---|"]
    lines += [f"| {model} | {w} | {l} | {count} |" for (model, w, l), count in sorted(counts.items())]
    report = "\n".join(lines) + "\n\n" + design.report()
    write_text_atomic(netlist_path, block.netlist())
    write_text_atomic(report_path, report)
    if not gds:
        return Report(report + f"wrote {netlist_path} and its report\n", list(design.unmet))
    layout = block.layout(gds_path, backend=backend, report_file=layout_report)
    return Report(report + layout + f"wrote {netlist_path}, its report, {gds_path} and {layout_report}\n",
                  list(design.unmet))
