# a description with no ring in it
