"""scripts/cores.py: the cores that the Makefile's SIGNOFF_JOBS counts, on control-group trees
written here (tmp_path) in the layouts of cgroup v1 and v2."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))

import cores  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_no_quota_leaves_the_cpus(tmp_path):
    write(tmp_path / "cgroup.controllers", "cpu memory\n")
    write(tmp_path / "cpu.max", "max 100000\n")
    assert cores.cores(8, "0::/\n", str(tmp_path)) == 8


def test_a_v2_quota_above_the_group_caps_the_cpus(tmp_path):
    write(tmp_path / "cgroup.controllers", "cpu memory\n")
    write(tmp_path / "ci" / "cpu.max", "200000 100000\n")
    write(tmp_path / "ci" / "job" / "cpu.max", "max 100000\n")
    assert cores.cores(8, "0::/ci/job\n", str(tmp_path)) == 2


def test_a_part_core_is_rounded_up(tmp_path):
    write(tmp_path / "cgroup.controllers", "cpu\n")
    write(tmp_path / "cpu.max", "150000 100000\n")
    assert cores.cores(8, "0::/\n", str(tmp_path)) == 2


def test_a_v1_quota_caps_the_cpus_and_minus_one_is_none(tmp_path):
    write(tmp_path / "cpu" / "ci" / "cpu.cfs_quota_us", "200000\n")
    write(tmp_path / "cpu" / "ci" / "cpu.cfs_period_us", "100000\n")
    write(tmp_path / "cpu" / "cpu.cfs_quota_us", "-1\n")
    write(tmp_path / "cpu" / "cpu.cfs_period_us", "100000\n")
    text = "2:cpuacct:/\n1:cpu:/ci\n0::/\n"
    assert cores.cores(8, text, str(tmp_path)) == 2
    assert cores.cores(8, "1:cpu:/\n0::/\n", str(tmp_path)) == 8


def test_fewer_cpus_than_the_quota_stand(tmp_path):
    write(tmp_path / "cgroup.controllers", "cpu\n")
    write(tmp_path / "cpu.max", "400000 100000\n")
    assert cores.cores(2, "0::/\n", str(tmp_path)) == 2
