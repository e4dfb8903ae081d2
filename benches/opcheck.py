"""Operating point of every bench deck at the given corners, in a scratch copy of the project."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from karif.errors import MeasurementError
from karif.oppoint import op_only, outcomes, worst

ROOT = Path(__file__).resolve().parent.parent

# model_twotone runs the Verilog-A model alone, and the conversion-loss decks run a probed copy of
# the channel that their command bench writes. rx_tran_control is the rx_tran body with the
# kit-cell controller, whose operating point mode_change and rx_isolation already solve.
SKIPPED = {"model_twotone.sp", "rx_tran_control.sp", "conversion_loss.sp", "conversion_loss_ac.sp"}


def scratch_tree(out):
    """Copy the tracked and untracked files of the project, build its netlists there."""
    tree = out / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            check=True, capture_output=True, text=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            target = tree / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    build = subprocess.run(["make", "netlists", "layout", "extract"], cwd=tree,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"the scratch build failed:\n{build.stdout[-2000:]}{build.stderr[-2000:]}")
    return tree


def inline_controls(text, folder):
    """Inline each local include that holds a .control block, as rx_tran's shared body does."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            local = folder / words[1]
            if local.is_file() and ".control" in local.read_text().lower():
                lines += inline_controls(local.read_text(), folder).splitlines()
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_decks(tree, names):
    """Op-only copies beside the decks, and a configuration with one bench for each."""
    lines = ['include = "benches/crossings.toml"', ""]
    benches = []
    for name in names:
        text = inline_controls((tree / "benches" / name).read_text(), tree / "benches")
        stem = Path(name).stem
        copy = f"opcheck_{stem}.sp"
        (tree / "benches" / copy).write_text(op_only(text))
        bench = f"op_{stem}"
        benches.append(bench)
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/{copy}"', "minutes = 30", ""]
    (tree / "opcheck.toml").write_text("\n".join(lines))
    return benches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="corners, with commas between them")
    parser.add_argument("--out", default="build/records/opcheck")
    parser.add_argument("--limiter", help="a lo_limiter netlist to put in place of the schematic's")
    parser.add_argument("-j", "--jobs", default="3")
    parser.add_argument("decks", nargs="*", help="deck file names under benches/ (default: every deck)")
    args = parser.parse_args()

    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    names = args.decks or sorted(p.name for p in (ROOT / "benches").glob("*.sp")
                                 if p.name not in SKIPPED and not p.name.startswith("opcheck_"))
    tree = scratch_tree(out)
    if args.limiter:
        shutil.copy2(ROOT / args.limiter, tree / "build" / "spice" / "lo_limiter.spice")
    benches = write_decks(tree, names)

    runs = out / "runs"
    sim = subprocess.run(["signoff", "sim", "opcheck.toml", *benches, "--corner", args.corner,
                          "--samples", "0", "-j", args.jobs, "--out", str(runs)], cwd=tree)
    if sim.returncode == 2:
        raise MeasurementError("signoff could not read the op-only configuration")

    corners = args.corner.split(",")
    failures = 0
    print(f"{'deck':<22}" + "".join(f"{corner:>15}" for corner in corners))
    for bench in benches:
        row = []
        for corner in corners:
            log = runs / "spec" / bench / corner / "run.log"
            try:
                if not log.is_file():
                    raise MeasurementError("no run log")
                results = outcomes(log.read_text(errors="replace"))
                verdict = worst(results)
                cell = f"{verdict} x{len(results)}"
            except MeasurementError as error:
                verdict, cell = "failed", "error"
                print(f"{bench} {corner}: {error}", file=sys.stderr)
            if verdict in ("failed", "transient"):
                failures += 1
            row.append(cell)
        print(f"{bench[3:]:<22}" + "".join(f"{cell:>15}" for cell in row))
    print(f"operating points failed or fell back to a transient op in {failures} runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
