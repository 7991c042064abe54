"""Writes the integration model's include from the loop tables, or with --check compares it."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from muntin import intmodel, looptable  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default=str(looptable.TABLES))
    parser.add_argument("--output", default=str(intmodel.INCLUDE))
    parser.add_argument("--check", action="store_true", help="fail when the output differs from the tables")
    options = parser.parse_args()
    try:
        text = intmodel.generate(options.tables)
    except (looptable.LoopTableError, intmodel.ModelTableError) as error:
        sys.exit(f"model_tables: {error}")
    output = Path(options.output)
    if options.check:
        if not output.is_file() or output.read_text() != text:
            sys.exit(f"model_tables: {output} is not what the tables give; run python3 {intmodel.GENERATOR}")
        print(f"{output} matches the tables")
        return
    output.write_text(text)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
