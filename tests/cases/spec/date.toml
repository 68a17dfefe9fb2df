# date

released = 2024-05-27
