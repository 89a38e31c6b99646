# =============================================================================
# config.py : signoff configurations with their included files
# =============================================================================

import math
import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def load_settings(path, root=Path(".")):
    """(file, settings, own) for a configuration and every file that it
    includes, included files first. own is False for an included file."""
    loaded, seen = [], set()

    def load(file, own):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            settings = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"can't read the configuration {file}: {error}") from None
        includes = settings.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            load(Path(root) / name, False)
        loaded.append((file, settings, own))

    load(path, True)
    return loaded


def within_limits(value, minimum, maximum):
    """True where value meets a row's minimum and maximum, either of which may be None."""
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def limit_text(minimum, maximum):
    """A row's limit in words, such as 'at least 78'."""
    words = []
    if minimum is not None:
        words.append(f"at least {minimum:g}")
    if maximum is not None:
        words.append(f"at most {maximum:g}")
    return ", ".join(words) or "none"


def finite_value(text):
    """A value of signoff's values.csv. Raises ValueError with the reason."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value
