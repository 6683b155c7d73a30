# Kit generator cells for tests

import re

from milliamp_sizer import magic


def generated_shapes(folder, call):
    """Run one call of the kit's Magic generators and return the saved cell's shapes by layer, in nm."""
    script = folder / "generate.tcl"
    script.write_text(f"load scratch\nputs \"GENERATED [{call}]\"\nwriteall force\nquit -noprompt\n")
    log = magic.run_script(script, folder, timeout=120)
    name = re.search(r"GENERATED (\S+)", log).group(1)
    text = (folder / f"{name}.mag").read_text()

    # Read Magic's internal unit, 10 nm unless the file halves it
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.MULTILINE)
    unit = 10 * int(scale.group(1)) // int(scale.group(2)) if scale else 10
    shapes = {}
    layer = None
    for line in text.splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ")
        elif line.startswith("rect "):
            shapes.setdefault(layer, []).append([int(value) * unit for value in line.split()[1:]])
    return shapes
