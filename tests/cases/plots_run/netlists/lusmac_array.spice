* lusmac_array, extracted by Magic (a stand-in: doc/plots.py reads only the file's name)
