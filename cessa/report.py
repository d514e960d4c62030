"""Printing figures in the form that the benches' rows read: name = number."""

import resource
import sys

from .waves import WaveError


def figure(name, value):
    print(f"{name} = {value:.6g}")


def children_cpu():
    """User and system seconds of the finished child processes (the simulations) so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_post(main, name):
    """Run a post script; a measurement that can't be made ends it with a message and a non-zero exit."""
    try:
        main()
    except (WaveError, KeyError, ValueError, OSError) as error:
        sys.exit(f"{name}: {error}")
