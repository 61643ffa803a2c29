import re
import sys

INTEGER = re.compile(r"-?\d+$")
SECTION = re.compile(r"<< (\S+) >>$")
HEADER = [("magic", 1), ("tech", 2), ("magscale", 3), ("timestamp", 2)]


def integers(fields):
    return all(INTEGER.match(field) for field in fields)


def check_rectangle(fields):
    if len(fields) != 4 or not integers(fields):
        return "a rectangle needs four integers"
    left, bottom, right, top = map(int, fields)
    if left >= right or bottom >= top:
        return "a rectangle must have positive width and height"
    return None


def check_line(section, fields):
    keyword, values = fields[0], fields[1:]
    if section is None:
        return "a line before the first section"
    if section == "labels":
        # Magic reads an optional sticky flag 's' after the type, and drops the
        # whole label without a message when anything else stands there
        rest = values[2:] if values[1:2] == ["s"] else values[1:]
        if keyword == "flabel":
            if len(rest) < 11 or not integers(rest[0:5]) or not integers(rest[6:10]):
                return "an flabel needs a type, four integer corners, position, font, size, rotation, offsets and text"
            return check_rectangle_or_point(rest[0:4])
        if keyword == "rlabel":
            if len(rest) < 6 or not integers(rest[0:5]):
                return "an rlabel needs a type, four integer corners, a position and text"
            return check_rectangle_or_point(rest[0:4])
        if keyword == "port":
            if len(values) < 2 or not INTEGER.match(values[0]):
                return "a port line needs an index and its sides"
            return None
        return f"'{keyword}' in the labels section"
    if section == "properties":
        if keyword != "string" or not values:
            return "a property line must be 'string NAME VALUE'"
        name, numbers = values[0], values[1:]
        if name == "FIXED_BBOX":
            if len(numbers) != 4:
                return "FIXED_BBOX needs four integers"
            return check_rectangle(numbers)
        if name.startswith("MASKHINTS_"):
            if not numbers or len(numbers) % 4:
                return f"{name} needs a multiple of four integers"
            for start in range(0, len(numbers), 4):
                problem = check_rectangle(numbers[start:start + 4])
                if problem:
                    return f"{name}: {problem}"
        return None
    if keyword != "rect":
        return f"'{keyword}' in the {section} section"
    return check_rectangle(values)


def check_rectangle_or_point(fields):
    left, bottom, right, top = map(int, fields)
    if left > right or bottom > top:
        return "a label's corners are out of order"
    return None


def check(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        return [f"cannot read {path}: {error}"]

    problems = []
    for number, (keyword, count) in enumerate(HEADER, start=1):
        fields = lines[number - 1].split() if number <= len(lines) else []
        if not fields or fields[0] != keyword or len(fields) != count:
            problems.append(f"line {number}: expected '{keyword}' with {count - 1} values")
    if problems:
        return problems
    if lines[1].split()[1] != "sky130A":
        problems.append(f"line 2: technology {lines[1].split()[1]}, expected sky130A")
    if lines[2].split()[1:] != ["1", "2"]:
        problems.append("line 3: expected 'magscale 1 2'")

    section = None
    ended = False
    for number, line in enumerate(lines[len(HEADER):], start=len(HEADER) + 1):
        fields = line.split()
        if ended:
            problems.append(f"line {number}: text after '<< end >>'")
            break
        if not fields:
            problems.append(f"line {number}: empty line")
            continue
        match = SECTION.match(line)
        if match:
            section = match.group(1)
            ended = section == "end"
            continue
        problem = check_line(section, fields)
        if problem:
            problems.append(f"line {number}: {problem}: {line.strip()}")
    if not ended:
        problems.append("no '<< end >>' line")
    return problems


def main():
    if len(sys.argv) != 2:
        print("usage: check_mag.py CELL.mag")
        return 2
    problems = check(sys.argv[1])
    for problem in problems[:20]:
        print(f"{sys.argv[1]}: {problem}")
    if problems:
        print(f"mag garbled: {len(problems)} problem{'' if len(problems) == 1 else 's'}")
        return 1
    print("mag readable")
    return 0


if __name__ == "__main__":
    sys.exit(main())
