"""Reader of ngspice raw files (binary or ASCII, real or complex, one or more plots).

A file that ends early, has a header line it does not know, or names a vector twice fails
with RawFileError: a measurement is never taken from part of a run.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, truncated or garbled."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    data: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def complex(self) -> bool:
        return "complex" in self.flags

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"vector {name!r} is not in plot {self.plotname!r}: {self.names}")
        return self.data[key]


_KNOWN = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def _read_header(buf: bytes, pos: int) -> tuple[dict, list[str], int, str]:
    """Parse one plot's header from pos; return (fields, names, new_pos, data_kind)."""
    fields: dict[str, str] = {}
    names: list[str] = []
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawFileError("header ends before its data section")
        line = buf[pos:end].decode("ascii", errors="strict").rstrip("\r")
        pos = end + 1
        if not line.strip():
            continue
        low = line.lower()
        if low.startswith("binary:"):
            return fields, names, pos, "binary"
        if low.startswith("values:"):
            return fields, names, pos, "ascii"
        if low.startswith("variables:"):
            try:
                nvar = int(fields["no. variables"])
            except (KeyError, ValueError) as exc:
                raise RawFileError("variables listed before their count") from exc
            for _ in range(nvar):
                end = buf.find(b"\n", pos)
                if end < 0:
                    raise RawFileError("variable list truncated")
                parts = buf[pos:end].decode("ascii").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawFileError(f"garbled variable line: {parts}")
                names.append(parts[1].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep or key.strip().lower() not in _KNOWN:
            raise RawFileError(f"unknown header line: {line!r}")
        fields[key.strip().lower()] = value.strip()


def read(path: str) -> list[Plot]:
    """Read every plot of a raw file."""
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as exc:
        raise RawFileError(f"cannot read {path}: {exc}") from exc
    if not buf:
        raise RawFileError(f"{path} is empty")
    plots: list[Plot] = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        fields, names, pos, kind = _read_header(buf, pos)
        try:
            nvar = int(fields["no. variables"])
            npts = int(fields["no. points"])
        except (KeyError, ValueError) as exc:
            raise RawFileError("header lacks the variable or point count") from exc
        if len(names) != nvar or len(set(names)) != nvar:
            raise RawFileError("variable list does not match its count or repeats a name")
        flags = fields.get("flags", "real").lower()
        cplx = "complex" in flags
        if kind == "binary":
            width = nvar * (2 if cplx else 1)
            nbytes = npts * width * 8
            if pos + nbytes > len(buf):
                raise RawFileError(
                    f"binary data truncated: {npts} points announced, "
                    f"{(len(buf) - pos) // (8 * width)} present")
            arr = np.frombuffer(buf, dtype="<f8", count=npts * width, offset=pos)
            pos += nbytes
            arr = arr.reshape(npts, width)
            if cplx:
                arr = arr[:, 0::2] + 1j * arr[:, 1::2]
        else:
            arr, pos = _read_ascii(buf, pos, nvar, npts, cplx)
        if not np.all(np.isfinite(arr)):
            raise RawFileError("data holds NaN or infinite values")
        plot = Plot(fields.get("title", ""), fields.get("plotname", ""), flags, names)
        for i, name in enumerate(names):
            plot.data[name] = np.array(arr[:, i])
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def _read_ascii(buf: bytes, pos: int, nvar: int, npts: int, cplx: bool):
    out = np.zeros((npts, nvar), dtype=complex if cplx else float)
    text_end = len(buf)
    tokens: list[str] = []
    # Read just enough lines for npts points (each point: index + nvar values).
    need = npts * (nvar + 1)
    while len(tokens) < need and pos < text_end:
        end = buf.find(b"\n", pos)
        if end < 0:
            end = text_end
        line = buf[pos:end].decode("ascii").strip()
        pos = end + 1
        if line:
            tokens.extend(line.split())
    if len(tokens) < need:
        raise RawFileError(f"ASCII data truncated: {need} fields announced, {len(tokens)} present")
    k = 0
    try:
        for p in range(npts):
            if int(tokens[k]) != p:
                raise RawFileError(f"ASCII point {p} is numbered {tokens[k]}")
            k += 1
            for v in range(nvar):
                tok = tokens[k]
                k += 1
                if cplx:
                    re_s, _, im_s = tok.partition(",")
                    out[p, v] = complex(float(re_s), float(im_s))
                else:
                    out[p, v] = float(tok)
    except ValueError as exc:
        raise RawFileError(f"garbled ASCII value: {exc}") from exc
    return out, pos


def write_binary(path: str, plotname: str, names: list[str], columns: list[np.ndarray],
                 title: str = "thetasf", kinds: list[str] | None = None) -> None:
    """Write one real or complex plot as an ngspice binary raw file (used by the tests)."""
    cols = [np.asarray(c) for c in columns]
    npts = len(cols[0])
    if any(len(c) != npts for c in cols):
        raise ValueError("columns of unequal length")
    cplx = any(np.iscomplexobj(c) for c in cols)
    kinds = kinds or ["voltage"] * len(names)
    head = [f"Title: {title}", "Date: -", f"Plotname: {plotname}",
            f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}",
            f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    head.append("Binary:")
    if cplx:
        arr = np.zeros((npts, 2 * len(cols)))
        for i, c in enumerate(cols):
            c = c.astype(complex)
            arr[:, 2 * i] = c.real
            arr[:, 2 * i + 1] = c.imag
    else:
        arr = np.column_stack(cols).astype(float)
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\n").encode("ascii"))
        fh.write(arr.astype("<f8").tobytes())
