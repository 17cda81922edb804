# nothing but a comment: an empty file is an error, not an empty list
