"""Runs a bench command and prints its processor time, its children's included, for the run-cost table."""

import resource
import subprocess
import sys


def main(command):
    if not command:
        print("cpu_time: no command given", file=sys.stderr)
        return 2
    code = subprocess.run(command).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds: {used.ru_utime + used.ru_stime:.1f}")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
