# Empty list of paths
# expect: holds no [[path]] table

path = []
