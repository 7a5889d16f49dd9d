from pathlib import Path

import pytest

from knit_corners import citime

CGROUP = "4:memory:/process_api/a4d9\n1:cpu:/\n0::/ci\n"
MOUNTINFO = ("36 27 0:32 / /sys/fs/cgroup rw,relatime - tmpfs tmpfs rw,mode=755\n"
             "46 36 0:42 / {mount} rw,relatime - cgroup2 cgroup2 rw\n")
CPU_STAT = "usage_usec 821523113\nuser_usec 746016015\nsystem_usec 75507097\n"


def machine(tmp_path, stat=CPU_STAT):
    """A /proc/self/cgroup and /proc/self/mountinfo pointing at a cgroup2 mount under tmp_path."""
    mount = tmp_path / "unified"
    (mount / "ci").mkdir(parents=True)
    if stat is not None:
        (mount / "ci" / "cpu.stat").write_text(stat)
    (tmp_path / "cgroup").write_text(CGROUP)
    (tmp_path / "mountinfo").write_text(MOUNTINFO.format(mount=mount))
    return tmp_path / "cgroup", tmp_path / "mountinfo", mount / "ci" / "cpu.stat"


def test_cpu_stat_of_the_control_group(tmp_path):
    cgroup, mountinfo, stat = machine(tmp_path)
    assert citime.cpu_stat_path(cgroup.read_text(), mountinfo.read_text()) == stat
    assert citime.usage_seconds(stat, stat.read_text()) == pytest.approx(821.523113)


def test_clock_reads_the_control_group(tmp_path):
    cgroup, mountinfo, stat = machine(tmp_path)
    clock = citime.Clock(cgroup, mountinfo)
    stat.write_text(CPU_STAT.replace("821523113", "881523113"))
    line = clock.line()
    assert "CPU 1.0 min (60 s)" in line and f"from the control group's {stat}" in line


def test_missing_cpu_stat_falls_back_to_the_children_and_says_so(tmp_path):
    cgroup, mountinfo, stat = machine(tmp_path, stat=None)
    line = citime.Clock(cgroup, mountinfo).line()
    assert f"from the children's rusage, since there is no {stat}; it misses daemons" in line


def test_no_unified_hierarchy_falls_back_and_says_so(tmp_path):
    (tmp_path / "cgroup").write_text("1:cpu:/\n")
    (tmp_path / "mountinfo").write_text("")
    line = citime.Clock(tmp_path / "cgroup", tmp_path / "mountinfo").line()
    assert "since there is no cgroup2 control group" in line


@pytest.mark.parametrize("text, message", [("user_usec 1\n", "has no usage_usec line"),
                                           ("usage_usec 12x\n", "cannot read the line 'usage_usec 12x'"),
                                           ("usage_usec\n", "cannot read the line 'usage_usec'")])
def test_garbled_cpu_stat_fails(tmp_path, text, message):
    cgroup, mountinfo, _ = machine(tmp_path, stat=text)
    with pytest.raises(citime.TimeError, match=message):
        citime.Clock(cgroup, mountinfo)


def test_command_status_is_kept_and_the_line_printed(capsys):
    assert citime.main(["--", "sh", "-c", "exit 3"]) == 3
    assert capsys.readouterr().out.startswith("CI time: wall ")


def test_rusage_fallback_counts_a_child_of_known_cpu_time(tmp_path):
    # a child that spins for about 0.3 CPU-seconds; the rusage fallback must see at least most of it
    (tmp_path / "cgroup").write_text("")
    (tmp_path / "mountinfo").write_text("")
    clock = citime.Clock(tmp_path / "cgroup", tmp_path / "mountinfo")
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                                          "while time.process_time() < end: pass"], check=True)
    used = clock._cpu() - clock.cpu
    assert 0.25 <= used <= 2.0
