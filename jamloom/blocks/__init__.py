from pathlib import Path


def am2(out):
    """Draw the analog memory and write it to out."""
    from jamloom.blocks import memory

    memory.build(Path(out))
    return Path(out)


__all__ = ["am2"]
