* Only a comment

