import sys
from pathlib import Path

from tests.responses import ac_table, biquad, sweep

# the damaged lowpass files in this folder are written by this script:
#     python3 -m tests.cases.make_cases

FREQUENCY = sweep(1e3, 30e6, per_decade=10)


def intact():
    return ac_table(FREQUENCY, biquad(FREQUENCY, 1e6, 0.7071, "lp", gain=-1.0, pole=30e6))


def damage(line_number, field_number, replacement):
    lines = intact().split("\n")
    fields = lines[line_number - 1].split(" ")
    values = [index for index, field in enumerate(fields) if field]
    fields[values[field_number]] = replacement
    lines[line_number - 1] = " ".join(fields)
    return "\n".join(lines)


def cases():
    text = intact()
    lines = text.splitlines(keepends=True)
    short = [line for line in lines[1:] if float(line.split()[0]) <= 1.0001e6]
    return {
        "lp_cut_midline.txt": text[:-12],
        "lp_cut_short.txt": lines[0] + "".join(short),
        "lp_header_columns.txt": lines[0].replace(" v(src)", "", 1) + "".join(lines[1:]),
        "lp_text_field.txt": damage(25, 1, "-9.8765432e-O1"),
        "lp_nan_field.txt": damage(30, 2, "-nan"),
    }


def main(folder=Path(__file__).parent):
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    sys.exit(main())
