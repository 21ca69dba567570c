#!/usr/bin/env python3
"""cores: the number of cores this process may use, for the Makefile's SIGNOFF_JOBS.

The smaller of the CPUs this process may run on (its affinity, what `nproc` counts) and its
control group's CPU quota, rounded up: a machine can show more CPUs than its quota lets it use
(cgroup v2 cpu.max in this process's group or any group above it, or v1 cpu.cfs_quota_us over
cpu.cfs_period_us in its group). Where no quota can be read, the affinity's count stands. Prints
one integer, at least 1.
"""
from __future__ import annotations

import math
import os

CGROUP = "/sys/fs/cgroup"


def read(path: str) -> str | None:
    try:
        with open(path) as f:
            return f.read().strip()
    except OSError:
        return None


def quota_v2(group: str, mount: str = CGROUP) -> float | None:
    """The tightest cpu.max quota, in cores, from this group up to the hierarchy's root; None
    where there is none. The unified hierarchy is the mount itself, or its unified/ beside v1's
    controllers."""
    root = mount
    if not os.path.exists(os.path.join(root, "cgroup.controllers")):
        root = os.path.join(mount, "unified")
    best = None
    path = root + group.rstrip("/")
    while True:
        text = read(os.path.join(path, "cpu.max"))
        if text:
            q, _, p = text.partition(" ")
            if q != "max" and p:
                cores = int(q) / int(p)
                best = cores if best is None else min(best, cores)
        if len(path) <= len(root):
            return best
        path = os.path.dirname(path)


def quota_v1(group: str, mount: str = CGROUP) -> float | None:
    """The cpu controller's cfs quota of this group, in cores; None where there is none."""
    for ctrl in ("cpu,cpuacct", "cpu"):
        path = os.path.join(mount, ctrl) + group.rstrip("/")
        q = read(os.path.join(path, "cpu.cfs_quota_us"))
        p = read(os.path.join(path, "cpu.cfs_period_us"))
        if q and p and int(q) > 0:
            return int(q) / int(p)
    return None


def cores(cpus: int, proc_cgroup: str, mount: str = CGROUP) -> int:
    """cpus capped by the quota of each hierarchy that /proc/self/cgroup's text names."""
    n = cpus
    for line in proc_cgroup.splitlines():
        hid, ctrl, group = line.split(":", 2)
        if hid == "0":
            q = quota_v2(group, mount)
        elif "cpu" in ctrl.split(","):
            q = quota_v1(group, mount)
        else:
            continue
        if q is not None:
            n = min(n, math.ceil(q))
    return max(1, n)


if __name__ == "__main__":
    print(cores(len(os.sched_getaffinity(0)), read("/proc/self/cgroup") or ""))
