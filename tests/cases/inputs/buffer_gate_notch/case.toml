# a buffer whose N1 jumps a trunk on Metal2 one level above its gate pad
builds = true
