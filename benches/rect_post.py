import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rectmeasure import MeasureError, format_figure, measure_folder


def main():
    try:
        figures = measure_folder(os.environ.get("SIGNOFF_DIR"))
    except MeasureError as error:
        print(f"rect_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
