"""The project's errors."""


class ScantError(Exception):
    """Base of every error the project raises on bad input or a failed step. A message starts with its
    number (E1xx config, E2xx kit, E3xx runs, E4xx measures, E5xx tables, E6xx Liberty, E8xx the aid study,
    E90x-E96x derates, E97x the timed design, E98x guardbands) and names the file, deck or run folder at fault."""


class ConfigError(ScantError):
    pass


class KitError(ScantError):
    pass


class RunError(ScantError):
    pass


class MeasureError(ScantError):
    pass


class TableError(ScantError):
    pass


class LibertyError(ScantError):
    pass
