# A ring list with no entries
