# ============================================================================
# ngshared.py     One ngspice session held open through libngspice
# ============================================================================
"""Keeps one circuit loaded, so every run of a search sees the same mismatch sample."""

import ctypes
import ctypes.util
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SessionError(Exception):
    """ngspice reported an error, or a value could not be read."""


class Session:
    def __init__(self, library="libngspice.so.0"):
        self.library = ctypes.CDLL(ctypes.util.find_library("ngspice") or library)
        self.lines = []
        print_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        exit_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # The callbacks are kept on the object, since ngspice calls them later.
        self._print = print_type(self._collect)
        self._status = status_type(lambda text, ident, user: 0)
        self._exit = exit_type(self._exited)
        self.exited = False
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)

    def _collect(self, text, ident, user):
        # Each line comes tagged stdout or stderr.
        stream, _, line = text.decode(errors="replace").partition(" ")
        self.lines.append((stream, line))
        return 0

    def _exited(self, status, immediate, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command; ngspice's errors raise."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        errors = [line for stream, line in said
                  if re.search(r"(?i)^\s*error|\bfatal\b|simulation\(s\) aborted|timestep too small", line)]
        if status != 0 or errors or self.exited:
            raise SessionError(f"'{text}' failed: {' / '.join(errors[:3]) or f'status {status}'}")
        return [line for _, line in said]

    def value(self, expression):
        """The value of an expression in the current plot, by printing it."""
        said = self.command(f"print {expression}")
        for line in said:
            match = re.search(rf"=\s*({NUMBER})\s*$", line)
            if match:
                return float(match[1])
        raise SessionError(f"no value for {expression}: {' / '.join(said[-3:])}")
