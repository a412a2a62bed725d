ring = []
