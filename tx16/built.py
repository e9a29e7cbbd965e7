"""Simulator binaries that make builds from the project's sources before sign-off."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("rtl/*.sv", "model/*.sv")


class StaleBinary(RuntimeError):
    pass


def sources(root, patterns, top):
    files = [path for pattern in patterns for path in sorted(Path(root).glob(pattern))]
    files.append(Path(root) / "bench" / top)
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) == 1:
        raise StaleBinary(f"sources missing: {', '.join(missing) or ' '.join(patterns)}")
    return files


def fresh(binary, files):
    """The binary, if it exists and is newer than every source; it is never rebuilt here."""
    binary = Path(binary)
    if not binary.is_file():
        raise StaleBinary(f"{binary} is not built; run make")
    stale = [str(path) for path in files if Path(path).stat().st_mtime > binary.stat().st_mtime]
    if stale:
        raise StaleBinary(f"{binary} is older than {stale[0]}; run make")
    return binary


def model(root=ROOT):
    return fresh(Path(root) / "build" / "model" / "Vmodel_tb", sources(root, MODEL_SOURCES, "model_tb.sv"))


def logic(root=ROOT):
    return fresh(Path(root) / "build" / "logic" / "Vlogic_tb", sources(root, MODEL_SOURCES, "logic_tb.sv"))


def dcc(root=ROOT):
    return fresh(Path(root) / "build" / "dcc" / "Vdcc_tb", sources(root, ("rtl/*.sv",), "dcc_tb.sv"))
