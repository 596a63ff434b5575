from pathlib import Path

ROOT = Path.cwd()
COMPILED = "build/cosim/wk_seq.vvp"


def link_sequencer(folder, text):
    """The deck text with the compiled sequencer reached through a link in folder.

    ngspice lowercases a model's sim_args, so an absolute path with capitals is not found.
    """
    link = folder / "wk_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / COMPILED)
    for path in (f"$ROOT/{COMPILED}", f"{ROOT}/{COMPILED}"):
        text = text.replace(path, "./wk_seq.vvp")
    return text
