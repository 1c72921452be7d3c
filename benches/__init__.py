"""Benches run by signoff, each as python3 -m benches.NAME."""

import atexit
import resource
import sys


def cpu_seconds():
    """CPU of this process and of every child it has waited for (the simulator runs), user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def report_cpu():
    print(f"bench CPU {cpu_seconds():.0f} s (the bench and its simulator runs)", file=sys.stderr)


# A bench's log ends with its CPU time, so the README's table can be read off signoff's logs.
# Under python3 -m, argv[0] is still "-m" while the package is imported.
if sys.argv[:1] == ["-m"]:
    atexit.register(report_cpu)
