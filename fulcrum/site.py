"""Writes build/lef/site.lef."""

from .layout import write_site

if __name__ == "__main__":
    write_site()
