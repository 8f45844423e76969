#!/usr/bin/env python3
"""Copy a sign-off configuration with one bench's time-out changed."""

import argparse
import re
import sys
import tomllib


class ConfigError(Exception):
    pass


def with_minutes(text, bench, minutes):
    """The configuration text with bench's minutes set; every other line is kept."""
    if minutes <= 0:
        raise ConfigError(f"minutes must be positive, not {minutes}")
    blocks = re.split(r"(?m)^(?=\[)", text)
    found = 0
    for index, block in enumerate(blocks):
        if not block.startswith("[[bench]]"):
            continue
        if not re.search(rf'(?m)^name = "{re.escape(bench)}"$', block):
            continue
        found += 1
        block, count = re.subn(r"(?m)^minutes = \d+$", f"minutes = {minutes}", block)
        if count != 1:
            raise ConfigError(f"bench {bench} has {count} minutes lines, not one")
        blocks[index] = block
    if found != 1:
        raise ConfigError(f"{found} benches are named {bench}, not one")
    changed = "".join(blocks)

    # the copy must read as the original but for that one key
    before, after = tomllib.loads(text), tomllib.loads(changed)
    for entry in before.get("bench", []):
        if entry.get("name") == bench:
            entry["minutes"] = minutes
    if before != after:
        raise ConfigError("the copy differs from the configuration in more than the time-out")
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--minutes", type=int, required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        with open(args.config) as handle:
            text = handle.read()
        changed = with_minutes(text, args.bench, args.minutes)
    except (OSError, ConfigError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"bench_minutes: {error}")
    with open(args.output, "w") as handle:
        handle.write(changed)


if __name__ == "__main__":
    main()
