"""Layout checks of the generated cells."""

from porcell.checks.gds import CheckError

__all__ = ["CheckError"]
