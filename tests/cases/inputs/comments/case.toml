# $, ; and // comments at the end of device lines
builds = true
