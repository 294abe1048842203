# an AOI21 whose Y jumps two trunks on Metal2 with one level between the jumps
builds = true
