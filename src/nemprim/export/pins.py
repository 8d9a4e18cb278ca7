def write(cell, path):
    lines = [f"# cell {cell.name} width {cell.width:.3f} height {cell.height:.3f} um",
             "# port direction layer x0 y0 x1 y1"]
    for port in cell.ports:
        x0, y0, x1, y1 = port["box"]
        lines.append(f"{port['name']} {port['direction']} {port['layer']} "
                     f"{x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    path.write_text("\n".join(lines) + "\n")
