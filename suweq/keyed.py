"""Keys and locks of the builds that benches share"""

import fcntl
import hashlib
from contextlib import contextmanager
from pathlib import Path


def file_digest(paths, seed="", comments="", length=None):
    """SHA-256 over `seed` and each file's name and content, in order.

    Lines that begin with `comments` are left out where it is given, so that files that differ
    only in a comment line give one key.
    """
    digest = hashlib.sha256(seed.encode())
    for path in paths:
        path = Path(path)
        content = path.read_bytes()
        if comments:
            content = b"\n".join(line for line in content.splitlines() if not line.startswith(comments.encode()))
        digest.update(path.name.encode() + b"\0" + content + b"\0")
    return digest.hexdigest()[:length]


@contextmanager
def held(lock):
    """Hold an exclusive lock on the file `lock` while the block runs, waiting for it first."""
    Path(lock).parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as stream:
        fcntl.flock(stream, fcntl.LOCK_EX)
        yield
