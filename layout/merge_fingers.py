"""Merge the fingers of each extracted MOS back into one device: merge_fingers.py EXTRACTED MERGED"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"can't read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# Magic extracts every gate finger as its own transistor, which multiplies a testbench's MOS
# count and device evaluations. Fingers with the same model, length and terminals become one
# instance with the summed w, ad, as, pd and ps and ng fingers, as the schematic writes them.
def merge(lines):
    groups = {}
    order = []
    out = []
    for line in lines:
        words = line.split()
        model = next((w for w in words if w in MOS_MODELS), None)
        if not words or not words[0].upper().startswith("X") or model is None:
            out.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        params = dict(w.split("=", 1) for w in words[6:])
        if int(float(params.get("ng", "1"))) != 1 or float(params.get("m", "1")) != 1:
            raise ValueError(f"a finger with ng or m: {line.strip()}")
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, params["l"], drain, gate, source, bulk)
        if key not in groups:
            groups[key] = {"name": words[0], "fingers": 0, "extra": {},
                           "sums": dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        for name in group["sums"]:
            group["sums"][name] += value(params[name])
        # ng and m are 1 here (checked above) and are written from the count; any other parameter
        # must agree between the fingers, or the merged device would carry one finger's value
        for name, text in params.items():
            if name in group["sums"] or name in ("l", "ng", "m"):
                continue
            if group["extra"].setdefault(name, text) != text:
                raise ValueError(f"fingers of {group['name']} differ in {name}: {line.strip()}")

    text = []
    for item in out:
        if isinstance(item, tuple):
            model, length, drain, gate, source, bulk = item
            group = groups[item]
            sums = group["sums"]
            extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
            text.append(
                f"{group['name']} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} l={length} "
                f"ng={group['fingers']} ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} "
                f"ps={sums['ps']:.6g} {extra}".rstrip() + "\n")
        else:
            text.append(item)
    return text


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not read")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.writelines(merged)


if __name__ == "__main__":
    main()
