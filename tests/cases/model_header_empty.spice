* empty corner header for the model bench test
