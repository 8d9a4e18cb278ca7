def write(cell, path):
    cell.layout.write(str(path))
