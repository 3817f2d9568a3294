from lowtide.cells.common import row_cell
def generate(name):
    return row_cell(name, 13)
