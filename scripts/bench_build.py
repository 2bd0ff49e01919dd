"""Times `amitilekit build` of every catalogue cell against the first-cut quad drawn through the kit's
KLayout PCells, each as one process, and prints the ratio of the medians. KLayout's own start-up with
the kit is timed too, because it is most of the PCell run."""

import os
import shutil
import statistics
import subprocess
import sys
import tempfile
import time

RUNS = 15


def median_seconds(command, env=None):
    times = []
    for _ in range(RUNS):
        start = time.perf_counter()
        subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, env=env)
        times.append(time.perf_counter() - start)
    return statistics.median(times), min(times), max(times)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = tempfile.mkdtemp(prefix="bench-build-")
    try:
        binary = os.path.join(root, "target", "release", "amitilekit")
        ours = median_seconds([binary, "build", "--catalogue", os.path.join(root, "cells.toml"), "--out", work])
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        kit = median_seconds(
            ["klayout", "-zz", "-r", os.path.join(root, "scripts", "quad_pcells.py"), "-rd", f"out={work}/pcells.gds"],
            env=env,
        )
        empty = os.path.join(work, "empty.py")
        with open(empty, "w") as f:
            f.write("pass\n")
        start_up = median_seconds(["klayout", "-zz", "-r", empty], env=env)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    print(f"runs per command: {RUNS}")
    print(f"amitilekit build, all catalogue cells: median {ours[0] * 1000:.1f} ms (min {ours[1] * 1000:.1f}, max {ours[2] * 1000:.1f})")
    print(f"KLayout PCells, first-cut quad: median {kit[0] * 1000:.1f} ms (min {kit[1] * 1000:.1f}, max {kit[2] * 1000:.1f})")
    print(f"KLayout start-up with the kit and an empty script: median {start_up[0] * 1000:.1f} ms")
    print(f"ratio amitilekit / PCells: {ours[0] / kit[0]:.4f}")
    drawing = kit[0] - start_up[0]
    if drawing > 0:
        print(f"ratio amitilekit / PCells less start-up: {ours[0] / drawing:.3f}")
    else:
        print("PCells less start-up: not resolved at this run count")


if __name__ == "__main__":
    sys.exit(main())
