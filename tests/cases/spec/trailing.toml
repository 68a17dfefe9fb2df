# text after a value

tracks = 16 tracks
