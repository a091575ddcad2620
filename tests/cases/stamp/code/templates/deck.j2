{{ cell }}
