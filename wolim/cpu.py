"""CPU time that the benches print as cpu_s."""

import resource


class CpuClock:
    """CPU seconds of this process and its finished children, lap by lap."""

    def __init__(self):
        self.start = self.last = self.total()

    @staticmethod
    def total():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self):
        now = self.total()
        spent, self.last = now - self.last, now
        return spent
