import re
import sys
from pathlib import Path

FIGURES = {
    "sample_switch": ["settle_error_lsb", "stress_margin_v", "kick_pc", "gate_hold_v", "lowest_inner_v", "input_lowest_v"],
    "comp_noise": ["noise_uv", "noise_preamp_uv", "noise_latch_uv", "preamp_gain", "bias_ua"],
    "comp_offset": ["offset_mv", "decide_ns"],
    "startup": ["startup_us", "bias_ua"],
    "dac_settle": ["dac_tau_ns", "dac_delay_ns", "dac_residual_146ns", "dac_overshoot"],
    "ends": ["code_error_lsb", "dac_node_min_v"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(Exception):
    pass


def read_run(path):
    """(bench, crossing, {figure: value}, seconds, [missed rows]) of one run's log."""
    path = Path(path)
    bench, crossing = path.parent.name, path.stem
    if bench not in FIGURES:
        raise LogError(f"{path}: no figures are known for bench {bench}")
    if not path.is_file():
        raise LogError(f"{path}: no log")
    lines = path.read_text().splitlines()

    # END LINE OF THE RECIPE
    end = re.fullmatch(r"exit (\d+) after (\d+) s", lines[-1]) if lines else None
    if not end:
        raise LogError(f"{path}: the run did not finish (no exit line)")
    status, seconds = int(end[1]), int(end[2])

    # SUMMARY LINE OF SIGNOFF SIM
    summaries = [line for line in lines if line.startswith(f"{bench} {crossing}: ")]
    if len(summaries) != 1:
        raise LogError(f"{path}: {len(summaries)} summary lines for {bench} at {crossing}; exit {status}")
    # signoff lists 30 figures at most
    summary = re.sub(r" and \d+ more$", "", summaries[0].split(": ", 1)[1])
    # A figure printed more than once shows as its range, lowest..highest.
    printed, spread = {}, set()
    for word in summary.split(", "):
        pair = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if pair:
            printed[pair[1]] = float(pair[2])
        elif re.fullmatch(rf"\w+={NUMBER}\.\.{NUMBER}", word):
            spread.add(word.split("=")[0])
        else:
            raise LogError(f"{path}: the run printed no usable figures: {summary}")
    figures = {}
    for name in FIGURES[bench]:
        if name in spread:
            raise LogError(f"{path}: {name} was printed more than once")
        if name not in printed:
            raise LogError(f"{path}: {name} is not in the summary line")
        figures[name] = printed[name]

    # A missed row is the only reason for exit 1 with figures printed.
    missed = [line.split(",")[0].split()[1] for line in lines if re.match(r"row \w+, missed", line)]
    if status != 0 and not (status == 1 and missed):
        raise LogError(f"{path}: signoff sim exited {status} with no missed row")
    return bench, crossing, figures, seconds, missed


def table(runs):
    """Markdown tables, one for each bench; a run whose figures are None shows FAILED."""
    blocks = []
    for bench in dict.fromkeys(run[0] for run in runs):
        names = FIGURES[bench]
        lines = ["| crossing | " + " | ".join(names) + " | seconds | missed rows |", "|---" * (len(names) + 3) + "|"]
        for name, crossing, figures, seconds, missed in runs:
            if name != bench:
                continue
            if figures is None:
                lines.append(f"| {crossing} | " + " | ".join(["FAILED"] * len(names)) + " | | |")
            else:
                values = " | ".join(f"{figures[figure]:.4g}" for figure in names)
                lines.append(f"| {crossing} | {values} | {seconds} | {' '.join(missed)} |")
        blocks.append(f"{bench}\n\n" + "\n".join(lines))
    return "\n\n".join(blocks)


def main(paths):
    if not paths:
        print("error: no logs given", file=sys.stderr)
        return 1
    runs, errors = [], []
    for path in paths:
        try:
            runs.append(read_run(path))
        except LogError as error:
            errors.append(str(error))
            runs.append((Path(path).parent.name, Path(path).stem, None, None, []))
    print(table([run for run in runs if run[0] in FIGURES]))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
