import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCHES = {
    "logic_tb": ["rtl/sequencer.sv", "model/clear_frame.sv", "tests/logic/logic_tb.sv"],
    "reset_tb": ["rtl/sequencer.sv", "tests/logic/reset_tb.sv"],
}
RUN_SECONDS = 600            # the logic bench takes about 2 s of one core
SHOWN_FAILURES = 40          # failure lines repeated on stdout (all are in the log)


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the one line 'name = N' (N a whole number >= 0) in a bench's output."""
    found = []
    for line in text.split("\n"):
        words = line.split("=")
        if len(words) >= 2 and words[0].strip() == name:
            match = re.fullmatch(r"\s*(\d+)\s*", "=".join(words[1:]))
            if match is None:
                raise BenchError(f"garbled line {line.strip()!r}")
            found.append(int(match.group(1)))
    if not found:
        raise BenchError(f"no line '{name} = N'")
    if len(found) > 1:
        raise BenchError(f"{len(found)} lines '{name} = N', one expected")
    return found[0]


def run_problems(text):
    """Lines of a run's output that void it: Icarus's SORRY, ERROR or FATAL, or a bench's error."""
    return [line for line in text.split("\n")
            if re.match(r"\s*(SORRY|ERROR|FATAL|VVP error)", line) or line.lower().startswith("error")]


def logic_figures(text):
    """(failures, reads_checked) from logic_tb's output; no reading checked must be a failure."""
    failures = figure(text, "failures")
    reads = figure(text, "reads_checked")
    if reads == 0 and failures == 0:
        raise BenchError("no reading was checked, yet no failure was counted")
    return failures, reads


def reset_figures(text):
    """reset_unknowns from reset_tb's output, with its time-zero $strobe count (never more)."""
    unknowns = figure(text, "reset_unknowns")
    strobe = figure(text, "reset_strobe_t0")
    if figure(text, "reset_checks") == 0:
        raise BenchError("the reset test made no check")
    if unknowns > 9 or strobe > unknowns:
        raise BenchError(f"reset_unknowns = {unknowns} with {strobe} unknown at time zero's $strobe: inconsistent")
    return unknowns


def compile_and_run(folder, top):
    """Compile one bench into folder and run it there; its output, after the checks above."""
    image = os.path.join(folder, f"{top}.vvp")
    sources = [os.path.join(ROOT, path) for path in BENCHES[top]]
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + sources,
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"{top}: iverilog failed: {(build.stdout + build.stderr).strip()[-800:]}")
    try:
        done = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top}: the run did not finish in {RUN_SECONDS} s") from None
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{top}.log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {done.returncode}: {text.strip()[-800:]}")
    problems = run_problems(text)
    if problems:
        raise BenchError(f"{top}: the run says: {' | '.join(problems[:5])}")
    if "$finish called" not in text:
        raise BenchError(f"{top}: the run ended without $finish: {text.strip()[-400:]}")
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("logic: SIGNOFF_DIR is not set (the folder to compile and run in)", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        logic = compile_and_run(folder, "logic_tb")
        reset = compile_and_run(folder, "reset_tb")
        try:
            failures, reads = logic_figures(logic)
        except BenchError as error:
            raise BenchError(f"logic_tb: {error}") from None
        try:
            unknowns = reset_figures(reset)
        except BenchError as error:
            raise BenchError(f"reset_tb: {error}") from None
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    shown = [line for line in logic.split("\n") if line.startswith("FAIL")]
    for line in shown[:SHOWN_FAILURES]:
        print(f"# {line}")
    if len(shown) > SHOWN_FAILURES:
        print(f"# ... {len(shown) - SHOWN_FAILURES} more in logic_tb.log")
    for line in reset.split("\n"):
        if line.startswith("UNKNOWN"):
            print(f"# {line}")
    print(f"failures = {failures}")
    print(f"reads_checked = {reads}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
