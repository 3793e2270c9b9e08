def write(results, full):
    pass
