* Empty corner header for the ideal array
