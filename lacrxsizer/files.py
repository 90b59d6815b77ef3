import os
import tempfile
from pathlib import Path


def umask():
    current = os.umask(0o022)
    os.umask(current)
    return current


def write_atomic(path, data):
    """Write text or bytes beside the target and rename it over, so an interrupted write leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    payload = data.encode('utf-8') if isinstance(data, str) else data
    handle, temporary = tempfile.mkstemp(prefix=f'.{path.name}.', dir=path.parent)
    try:
        # mkstemp makes the file readable by its owner alone; an ordinary write follows the umask
        os.fchmod(handle, 0o666 & ~umask())
        with os.fdopen(handle, 'wb') as stream:
            stream.write(payload)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
