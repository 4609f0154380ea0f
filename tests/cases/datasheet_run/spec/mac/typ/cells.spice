* lusmac_array, extracted by Magic (a stand-in: doc/datasheet.py reads only this line)
