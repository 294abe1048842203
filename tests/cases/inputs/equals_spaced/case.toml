# w = 1.0u with blanks round the equals sign
builds = true
