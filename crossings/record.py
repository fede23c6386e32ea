"""Writes doc/crossings.rst from the logs of `make crossings`."""
import os
import re
import sys

ROW = re.compile(r"^row (\S+), (met|missed|not measured)([^:]*): (.*)$")


def read_log(path):
    status_path = path[: -len(".log")] + ".status"
    if not os.path.exists(path) or not os.path.exists(status_path):
        raise SystemExit(f"{path} or its status is missing")
    with open(status_path) as handle:
        status = handle.read().strip()
    rows = []
    with open(path) as handle:
        for line in handle:
            match = ROW.match(line.strip())
            if match:
                rows.append((match[1], match[2], match[4]))
    if not rows:
        raise SystemExit(f"{path} holds no row")
    return status, rows


def main(paths):
    commit_path = os.path.join(os.path.dirname(paths[0]), "commit")
    if not os.path.exists(commit_path):
        raise SystemExit(f"{commit_path} is missing")
    with open(commit_path) as handle:
        commit = handle.read().strip()
    lines = [
        "Crossings",
        "=========",
        "",
        "Written by ``crossings/record.py`` from the logs of ``make crossings``; do not",
        "edit by hand. Each block's shortest bench ran at four crossings that no",
        "signed-off corner covers, the mismatch rows with their thirty samples, on",
        "the netlists that signoff/channel.toml gives: the extracted control",
        "amplifier, bias and core where a bench places them, and the schematics of",
        f"the core's parts. The runs were made at commit {commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 25 10 45",
        "",
        "   * - Crossing",
        "     - Row",
        "     - Result",
        "     - Figure",
    ]
    missed = 0
    for path in paths:
        corner = os.path.basename(path)[: -len(".log")].replace("-mismatch", " (30 samples)")
        status, rows = read_log(path)
        for name, verdict, text in rows:
            missed += verdict != "met"
            lines += [f"   * - {corner}", f"     - ``{name}``", f"     - {verdict}", f"     - {text}"]
        if status != "0":
            lines += [f"   * - {corner}", "     - (the run)", f"     - exit {status}", "     - see its log"]
    lines += ["", f"Rows not met: {missed}.", ""]
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
