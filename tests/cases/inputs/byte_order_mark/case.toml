# a UTF-8 byte order mark before a .subckt on the first line
builds = true
