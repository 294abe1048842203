# CRLF line ends
builds = true
