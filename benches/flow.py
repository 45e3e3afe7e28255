"""Stock OpenROAD flow of the sequencer"""

import os
import subprocess

from ricochet import flow
from ricochet.command import environment, run


def main():
    (folder,) = environment("SIGNOFF_DIR")
    work = os.path.join(folder, "flow")

    # run the flow script
    print(f"flow: running flow/run in {work}", flush=True)
    result = subprocess.run(["flow/run", work])
    if result.returncode != 0:
        raise ValueError(f"flow/run failed with status {result.returncode}")

    # read the figures from the flow's reports
    for name, value in flow.figures(work).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run("flow", main)
