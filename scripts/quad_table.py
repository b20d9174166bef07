#!/usr/bin/env python3
"""The datasheet's per-job table of benches quad and duty on the per-phase trim, from a run's log.

    python3 scripts/quad_table.py LOG [--prefix seed|in]

LOG is the bench's output (command.log of scripts/deck.tcl, or a sign-off run's log): the lines
`<prefix>_<n>_<name> = <value>` and `<prefix>_<n>_end_<e>_codes: duty ... shift ...` that
benches/ppbench.py's print_job writes (prefix seed_<n> for quad, in<D> for duty). It prints a
Markdown table, a row a job: the held VCTRL, the static phase error at the lock, the frozen codes
(end a), the pre-trim and trimmed spacing errors (the end with the larger error) and duties.
A failed job (its band its only figure) is a row that says so. Exits 1 when the log holds no job
or a job that ran through lacks a figure.
"""

import re
import sys




def jobs(text, prefix):
    """{job: {name: value or text}} from the log's lines."""
    out = {}
    pat = re.compile(rf"^({prefix}_?\d+)_(\w+?)\s*(=|:)\s*(.*)$", re.M)
    for m in pat.finditer(text):
        job, name, sep, value = m[1], m[2], m[3], m[4].strip()
        out.setdefault(job, {})[name] = float(value) if sep == "=" else value
    return out


def worse(a, b, target=0.0):
    return a if abs(a - target) >= abs(b - target) else b


def table(found):
    """The Markdown lines; raises KeyError for a job that lacks a figure."""
    head = ("| job | VCTRL (V) | static error (ps) | duty codes (end a) | shift codes (end a) | "
            "spacings pre-trim (ps) | spacings trimmed (ps) | duties pre-trim (%) | duties trimmed (%) |")
    lines = [head, "|" + "---|" * 9]
    for job, f in found.items():
        if set(f) == {"band"}:
            # a failed job prints its band alone as a figure (the rest as `failed job` text lines)
            lines.append(f"| {job} | failed: no trimmed figure (its `failed job` lines in the log) |" + " |" * 7)
            continue
        codes = re.match(r"duty (.*) shift (.*)$", f["end_a_codes"])
        if not codes:
            raise KeyError(f"{job}: end_a_codes unreadable")
        pre_s = [f[f"pre_spacing{k}_ps"] for k in range(4)]
        tr_s = [worse(f[f"end_a_spacing{k}_ps"], f[f"end_b_spacing{k}_ps"]) for k in range(4)]
        pre_d = [f[f"pre_duty_ph{90 * k}_pct"] for k in range(4)]
        tr_d = [worse(f[f"end_a_duty_ph{90 * k}_pct"], f[f"end_b_duty_ph{90 * k}_pct"], 50.0) for k in range(4)]
        lines.append(f"| {job} | {f['vctrl_v']:.5f} | {f['static_error_ps']:+.3f} | {codes[1]} | {codes[2]} | "
                     + " / ".join(f"{x:+.2f}" for x in pre_s) + " | "
                     + " / ".join(f"{x:+.2f}" for x in tr_s) + " | "
                     + " / ".join(f"{x:.2f}" for x in pre_d) + " | "
                     + " / ".join(f"{x:.2f}" for x in tr_d) + " |")
    return lines


def main(argv):
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--prefix"):
        print(__doc__, file=sys.stderr)
        return 1
    prefix = argv[2] if len(argv) == 3 else "seed"
    try:
        text = open(argv[0]).read()
    except OSError as error:
        print(f"quad_table: {error}", file=sys.stderr)
        return 1
    found = jobs(text, prefix)
    if not found:
        print(f"quad_table: no {prefix} job in {argv[0]}", file=sys.stderr)
        return 1
    try:
        print("\n".join(table(found)))
    except KeyError as error:
        print(f"quad_table: a job lacks a figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
