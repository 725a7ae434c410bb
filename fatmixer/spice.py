"""One ngspice session held open through libngspice, so that a trim search keeps its mismatch draw."""

import ctypes
import ctypes.util
import os
import pathlib


class SpiceError(RuntimeError):
    pass


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


# the kit's models need the hspice compatibility mode, which a plain deck gets from signoff's .spiceinit
KIT_MODE = ("set ngbehavior=hsa", "set ng_nomodcheck")


def start_lines(environ=None):
    """The lines a plain deck's ngspice runs at start-up: the kit's mode, then signoff's .spiceinit where it is exported."""
    environ = os.environ if environ is None else environ
    lines = list(KIT_MODE)
    folder = environ.get("SPICE_USERINIT_DIR")
    if folder:
        path = pathlib.Path(folder) / ".spiceinit"
        if not path.is_file():
            raise SpiceError(f"SPICE_USERINIT_DIR is set but {path} does not exist")
        for line in path.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith(("*", "#")) and line not in lines:
                lines.append(line)
    return lines


def _library():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        raise SpiceError("libngspice not found (set NGSPICE_LIBRARY to its path)")
    return ctypes.CDLL(name)


class Session:
    """Commands run in the foreground; every line ngspice prints goes to the log."""

    _instance = None

    def __init__(self, log_path):
        if Session._instance is not None:
            raise SpiceError("libngspice holds one session a process")
        Session._instance = self
        self.log = open(log_path, "w")
        self.errors = []
        self.output = []
        self.exited = False
        self._lib = _library()

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(0),
            _SEND_INIT(0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self._lib.ngSpice_Init.argtypes = [type(c) for c in self._callbacks] + [ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        status = self._lib.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")
        for line in start_lines():
            self.command(line)
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.output.append(line)
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if body.lstrip().lower().startswith("error") or "simulation interrupted" in body.lower():
            self.errors.append(body.strip())
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        if self.exited:
            raise SpiceError("ngspice has exited")
        before = len(self.errors)
        self.log.write(f"> {text}\n")
        status = self._lib.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or len(self.errors) > before:
            found = "; ".join(self.errors[before:]) or f"status {status}"
            raise SpiceError(f"'{text}' failed: {found}")

    def source(self, deck):
        """Read a deck, and refuse it if ngspice did not read it in the kit's mode."""
        before = len(self.output)
        self.command(f"source {deck}")
        said = "\n".join(self.output[before:])
        if "No compatibility mode selected" in said or "Compatibility modes selected: hs a" not in said:
            raise SpiceError(f"{deck} was not read in the kit's compatibility mode (hs a)")

    def close(self):
        self.log.close()
