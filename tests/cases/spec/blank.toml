
# nothing but comments

