# two gates of 1.265 um NMOS and 2.105 um PMOS with odd-step lengths
builds = true
