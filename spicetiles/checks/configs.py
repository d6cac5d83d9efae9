import tomllib
from pathlib import Path


class ConfigError(RuntimeError):
    pass


def layouts(configs: list) -> dict:
    """Cell name to GDS path, for every cell that a sign-off configuration gives a layout."""
    if not configs:
        raise ConfigError("no sign-off configuration given")
    found = {}
    for config in configs:
        try:
            with open(config, "rb") as handle:
                table = tomllib.load(handle)
        except FileNotFoundError:
            raise ConfigError(f"{config}: file not found") from None
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{config}: not valid TOML ({error})") from None
        library = table.get("library", {})
        default = library.get("layout", "")
        cells = {name: default for name in library.get("cells", [])}
        for entry in table.get("cell", []):
            if "name" not in entry:
                raise ConfigError(f"{config}: a [[cell]] entry has no name")
            cells[entry["name"]] = entry.get("layout", cells.get(entry["name"], default))
        for name, layout in cells.items():
            if not layout:
                continue
            if not layout.endswith(".gds"):
                raise ConfigError(f"{config}: cell {name} has layout {layout!r}, which is not a GDS file")
            found[name] = Path(layout.replace("{cell}", name))
    return found
