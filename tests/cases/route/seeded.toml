# Seeded draw of test_seeded_channels, with the channels that errorguard/route.py at a81f1cb routed
seed = 20261220
count = 300
routed = [
    1, 2, 5, 6, 8, 9, 10, 11, 12, 13, 14, 16, 17, 18, 19, 21,
    22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 37, 39,
    42, 43, 45, 46, 48, 49, 50, 51, 52, 53, 54, 55, 56, 60, 61, 62,
    63, 64, 66, 68, 72, 73, 75, 80, 81, 82, 84, 86, 88, 89, 90, 91,
    92, 93, 94, 95, 97, 98, 100, 102, 103, 104, 108, 110, 111, 112, 114, 117,
    118, 119, 125, 126, 129, 131, 132, 133, 135, 136, 137, 138, 139, 141, 143, 144,
    145, 146, 147, 148, 149, 150, 151, 152, 153, 156, 157, 158, 162, 163, 165, 166,
    167, 169, 170, 175, 177, 179, 180, 181, 182, 183, 189, 190, 191, 193, 194, 196,
    201, 202, 203, 205, 206, 207, 208, 209, 210, 211, 213, 214, 215, 216, 217, 218,
    219, 222, 224, 226, 227, 229, 231, 232, 233, 234, 235, 236, 237, 238, 239, 240,
    242, 243, 244, 245, 246, 248, 250, 252, 253, 256, 257, 259, 261, 263, 264, 265,
    266, 271, 273, 274, 275, 276, 277, 279, 281, 285, 291, 293, 295, 296, 297,
]
