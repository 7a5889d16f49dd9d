import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path


class TimeError(RuntimeError):
    pass


# CONTROL GROUP

def control_group(cgroup_text):
    """The path of the unified (v2) control group in /proc/self/cgroup's text, or None without one."""
    for line in cgroup_text.splitlines():
        parts = line.strip().split(":", 2)
        if len(parts) == 3 and parts[0] == "0" and parts[1] == "":
            return parts[2]
    return None


def unified_mount(mountinfo_text):
    """Where the cgroup2 file system is mounted, from /proc/self/mountinfo's text, or None."""
    for line in mountinfo_text.splitlines():
        fields = line.split()
        if "-" in fields:
            kind = fields[fields.index("-") + 1]
            if kind == "cgroup2":
                return Path(fields[4])
    return None


def cpu_stat_path(cgroup_text, mountinfo_text):
    group, mount = control_group(cgroup_text), unified_mount(mountinfo_text)
    if group is None or mount is None:
        return None
    return mount / group.lstrip("/") / "cpu.stat"


def usage_seconds(path, text):
    """CPU seconds of usage_usec in a cpu.stat file's text; a file without one, or garbled, fails."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["usage_usec"]:
            if len(words) != 2 or not words[1].isdigit():
                raise TimeError(f"{path}: cannot read the line {line.strip()!r}")
            return int(words[1]) / 1e6
    raise TimeError(f"{path} has no usage_usec line")


class Clock:
    """Wall time, and CPU time of the control group where its cpu.stat exists, else of waited children."""

    def __init__(self, cgroup="/proc/self/cgroup", mountinfo="/proc/self/mountinfo"):
        read = [Path(path).read_text() if Path(path).is_file() else "" for path in (cgroup, mountinfo)]
        self.stat = cpu_stat_path(*read)
        if self.stat is not None and not self.stat.is_file():
            self.missing, self.stat = self.stat, None
        else:
            self.missing = None
        self.wall = time.monotonic()
        self.cpu = self._cpu()

    def _cpu(self):
        if self.stat is not None:
            return usage_seconds(self.stat, self.stat.read_text())
        own = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime

    def line(self):
        wall, cpu = time.monotonic() - self.wall, self._cpu() - self.cpu
        if self.stat is not None:
            source = f"the control group's {self.stat}"
        else:
            where = f"no {self.missing}" if self.missing else "no cgroup2 control group"
            source = (f"the children's rusage, since there is {where}; it misses daemons and orphaned worker "
                      f"processes")
        return f"CI time: wall {wall / 60:.1f} min ({wall:.0f} s), CPU {cpu / 60:.1f} min ({cpu:.0f} s) from {source}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knit_corners.citime",
                                     description="run a command and print its wall time and CPU time")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    try:
        clock = Clock()
        status = subprocess.run(command, check=False).returncode
        print(clock.line(), flush=True)
    except (TimeError, OSError) as error:
        print(f"citime: error: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
